//! Block layout in rows: two nfet rows along the bottom, pfets in an n-well row along the top, a
//! routing channel of met2 tracks between them, and a substrate tap ring around it all.
//!
//! Transistors are placed so that no two terminal columns of the block come within a pitch.
//! Each terminal strap then runs straight on met1 to its net's track and drops a via there; straps
//! never cross and tracks only cross straps on another layer. This trades width for a router that
//! cannot short two nets.

use std::collections::BTreeMap;

use super::Device;
use crate::devices::{self, COLUMN_PITCH, Polarity, STRAP_WIDTH, TAP_WIDTH};
use crate::geometry::{self, Rect, Shapes};
use crate::pdk;

/// Track width on met2: a via1 with 0.055 um of met2 above and below.
const TRACK_WIDTH: i64 = pdk::VIA_1A_SIZE + 2 * pdk::M2_4_ENC_VIA;
const TRACK_PITCH: i64 = TRACK_WIDTH + pdk::M2_2_SPACE;
/// How far a track runs past its outer via: half the via and 0.085 um of met2.
const TRACK_END: i64 = pdk::VIA_1A_SIZE / 2 + pdk::M2_5_ENC_VIA_ONE_DIR;
/// How far a strap runs past its via along y.
const STRAP_END: i64 = pdk::VIA_1A_SIZE / 2 + pdk::VIA_5A_M1_ENC_ONE_DIR;

/// Diffusion to the tap of another implant. Both implants reach 0.125 um past their diffusion and
/// must then keep 0.38 um apart.
const IMPLANT_CLEARANCE: i64 = 2 * pdk::NSD_5A_ENC_DIFF + pdk::NSD_2_SPACE + 50;
/// N-well edge to the ring's tap: rule difftap.11, widened so that the n-tap's implant keeps its
/// distance from the ring's.
const WELL_TO_RING: i64 = 550;
/// From the lower nfet row's gate contacts to the upper row's diffusion: clears the poly end cap,
/// the li and the implant of the upper row.
const NFET_ROW_GAP: i64 = 700;
/// Free space between two transistors of the block.
const DEVICE_GAP: i64 = 400;

/// The drawn block with the positions that its parent and its tests need.
#[derive(Debug)]
pub struct ChannelBlock {
    pub shapes: Shapes,
    /// Each net's track on met2.
    pub tracks: BTreeMap<String, Rect>,
    /// Terminal straps: net, met1 rectangle.
    pub straps: Vec<(String, Rect)>,
}

struct Placed {
    device: Device,
    drawn: devices::MosLayout,
    /// An nfet of the lower of the two nfet rows.
    lower: bool,
}

/// Draws the block. `ports` are labelled on their met2 tracks; VDD and VSS are labelled on the
/// n-well tap and on the ring.
pub fn draw(devices_list: &[Device], ports: &[&str]) -> Result<ChannelBlock, String> {
    for device in devices_list {
        device
            .size
            .check()
            .map_err(|e| format!("transistor {}: {e}", device.name))?;
    }
    let nfets: Vec<&Device> = devices_list.iter().filter(|d| d.polarity == Polarity::N).collect();
    let pfets: Vec<&Device> = devices_list.iter().filter(|d| d.polarity == Polarity::P).collect();
    for device in &nfets {
        if device.bulk != "VSS" {
            return Err(format!("nfet {} has its bulk on {}, the ring ties it to VSS", device.name, device.bulk));
        }
    }
    for device in &pfets {
        if device.bulk != "VDD" {
            return Err(format!("pfet {} has its bulk on {}, the well ties it to VDD", device.name, device.bulk));
        }
    }

    let widest_n = nfets.iter().map(|d| d.size.width).max().unwrap_or(0);
    let widest_p = pfets.iter().map(|d| d.size.width).max().unwrap_or(0);
    let contact_n = pdk::snap_up(widest_n + devices::GATE_CONTACT_RISE);
    let contact_p = pdk::snap_up(widest_p + devices::GATE_CONTACT_RISE);

    // ring and the left supply column
    let ring_inner_x0 = TAP_WIDTH;
    let well_x0 = ring_inner_x0 + IMPLANT_CLEARANCE;
    let vdd_column = well_x0 + STRAP_WIDTH / 2;
    let first_x = pdk::snap_up(
        (ring_inner_x0 + IMPLANT_CLEARANCE).max(vdd_column + COLUMN_PITCH - devices::END_COLUMN),
    );

    // rows, bottom up
    // Two nfet rows share the width, because the long nfets outnumber the pfets. Straps of the
    // lower row pass the upper one on columns of their own.
    let row_low = TAP_WIDTH + IMPLANT_CLEARANCE;
    let row_n = pdk::snap_up(row_low + contact_n + NFET_ROW_GAP);
    let contact_row_n = row_n + contact_n;
    let mut shapes = Shapes::new();
    let mut placed = Vec::new();
    // nfet rows balanced by length, longest first; each row keeps the given order
    let mut lower_set = std::collections::BTreeSet::new();
    let mut by_length: Vec<usize> = (0..devices_list.len())
        .filter(|&i| devices_list[i].polarity == Polarity::N)
        .collect();
    by_length.sort_by_key(|&i| std::cmp::Reverse(devices::diffusion_length(&devices_list[i].size)));
    let (mut upper_load, mut lower_load) = (0, 0);
    for i in by_length {
        let length = devices::diffusion_length(&devices_list[i].size) + DEVICE_GAP;
        if lower_load < upper_load {
            lower_set.insert(i);
            lower_load += length;
        } else {
            upper_load += length;
        }
    }
    // Each row has its own cursor. A transistor slides right until none of its columns comes
    // within a pitch of a column already placed, so every column of the block stays unique.
    let mut cursor_n = first_x;
    let mut cursor_low = first_x;
    let mut cursor_p = first_x;
    let mut taken: Vec<i64> = vec![vdd_column];
    for (index, device) in devices_list.iter().enumerate() {
        let mut drawn = match device.polarity {
            Polarity::N => devices::draw_mos(&device.size, contact_n),
            Polarity::P => devices::draw_mos(&device.size, contact_p),
        };
        let lower = lower_set.contains(&index);
        let cursor = match device.polarity {
            Polarity::N if lower => &mut cursor_low,
            Polarity::N => &mut cursor_n,
            Polarity::P => &mut cursor_p,
        };
        let mut x = *cursor;
        while drawn
            .pins
            .iter()
            .any(|pin| taken.iter().any(|t| (pin.x + x - t).abs() < COLUMN_PITCH))
        {
            x += pdk::GRID * 10;
        }
        drawn.shapes.shift(x, 0);
        drawn.diffusion = drawn.diffusion.shift(x, 0);
        for pin in drawn.pins.iter_mut() {
            pin.x += x;
            taken.push(pin.x);
        }
        *cursor = drawn.diffusion.x1 + DEVICE_GAP;
        placed.push(Placed {
            device: device.clone(),
            drawn,
            lower,
        });
    }
    let last_x = cursor_n.max(cursor_low).max(cursor_p) - DEVICE_GAP;

    // nets and their columns
    let mut columns: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    for p in &placed {
        for pin in &p.drawn.pins {
            columns.entry(p.device.net(pin.terminal).to_string()).or_default().push(pin.x);
        }
    }
    columns.entry("VDD".into()).or_default().push(vdd_column);
    let vss_column = ring_inner_x0 - TAP_WIDTH / 2;
    columns.entry("VSS".into()).or_default().push(vss_column);
    for port in ports {
        if !columns.contains_key(*port) {
            return Err(format!("port {port} reaches no transistor"));
        }
    }

    // tracks by the left-edge rule
    let mut spans: Vec<(String, i64, i64)> = columns
        .iter()
        .map(|(net, cols)| {
            let lo = *cols.iter().min().unwrap();
            let hi = *cols.iter().max().unwrap();
            (net.clone(), lo - TRACK_END, hi + TRACK_END)
        })
        .collect();
    spans.sort_by_key(|s| (s.1, s.2));
    let mut track_ends: Vec<i64> = Vec::new();
    let mut track_of: BTreeMap<String, usize> = BTreeMap::new();
    for (net, lo, hi) in &spans {
        let free = track_ends.iter().position(|end| *end + pdk::M2_2_SPACE <= *lo);
        let index = match free {
            Some(i) => i,
            None => {
                track_ends.push(i64::MIN);
                track_ends.len() - 1
            }
        };
        track_ends[index] = *hi;
        track_of.insert(net.clone(), index);
    }
    let channel_y0 = pdk::snap_up(contact_row_n + 400 + TRACK_WIDTH / 2);
    let track_y = |index: usize| channel_y0 + index as i64 * TRACK_PITCH;
    let channel_y1 = track_y(track_ends.len().saturating_sub(1));
    let contact_row_p = pdk::snap_up(channel_y1 + 400 + TRACK_WIDTH / 2);
    let row_p_top = contact_row_p + contact_p;

    // place the rows
    for p in placed.iter_mut() {
        if p.device.polarity == Polarity::N {
            let row = if p.lower { row_low } else { row_n };
            p.drawn.shapes.shift(0, row);
            p.drawn.diffusion = p.drawn.diffusion.shift(0, row);
            for pin in p.drawn.pins.iter_mut() {
                pin.y += row;
            }
        } else {
            p.drawn.shapes.flip_y(0);
            p.drawn.shapes.shift(0, row_p_top);
            p.drawn.diffusion = p.drawn.diffusion.flip_y(0).shift(0, row_p_top);
            for pin in p.drawn.pins.iter_mut() {
                pin.y = row_p_top - pin.y;
            }
        }
    }

    // straps and vias
    let mut straps = Vec::new();
    for p in &placed {
        for pin in &p.drawn.pins {
            let net = p.device.net(pin.terminal);
            let y = track_y(track_of[net]);
            let strap = match p.device.polarity {
                Polarity::N => Rect::new(pin.x - STRAP_WIDTH / 2, pin.y, pin.x + STRAP_WIDTH / 2, y + STRAP_END),
                Polarity::P => Rect::new(pin.x - STRAP_WIDTH / 2, pin.y, pin.x + STRAP_WIDTH / 2, y - STRAP_END),
            };
            shapes.add(pdk::MET1, strap);
            geometry::via1(&mut shapes, pin.x, y);
            straps.push((net.to_string(), strap));
        }
        shapes.extend(p.drawn.shapes.clone());
    }

    // tracks
    let mut tracks = BTreeMap::new();
    for (net, lo, hi) in &spans {
        let y = track_y(track_of[net]);
        let track = Rect::new(*lo, y - TRACK_WIDTH / 2, *hi, y - TRACK_WIDTH / 2 + TRACK_WIDTH);
        shapes.add(pdk::MET2, track);
        tracks.insert(net.clone(), track);
    }

    // implants and contact implant
    let row_extent = |polarity: Polarity, lower: bool| {
        placed
            .iter()
            .filter(|p| p.device.polarity == polarity && p.lower == lower)
            .map(|p| p.drawn.diffusion)
            .reduce(|a, b| a.union(&b))
    };
    let mut right = last_x;
    for (lower, row) in [(false, row_n), (true, row_low)] {
        if let Some(extent) = row_extent(Polarity::N, lower) {
            shapes.add(pdk::NSDM, extent.grow(pdk::NSD_5A_ENC_DIFF));
            shapes.add(pdk::NPC, devices::npc_strip(extent.x0, extent.x1, row + contact_n));
            right = right.max(extent.x1);
        }
    }
    let well_tap_y0 = row_p_top + IMPLANT_CLEARANCE;
    let well_tap_y1 = well_tap_y0 + TAP_WIDTH;
    if let Some(extent) = row_extent(Polarity::P, false) {
        shapes.add(pdk::PSDM, extent.grow(pdk::NSD_5A_ENC_DIFF));
        shapes.add(pdk::NPC, devices::npc_strip(extent.x0, extent.x1, row_p_top - contact_p));
        right = right.max(extent.x1);
    }

    // n-well tap along the top, tied down to the VDD track by the left column
    let well_x1 = right;
    let well_tap = Rect::new(well_x0, well_tap_y0, well_x1, well_tap_y1);
    let well_met1 = devices::tap_strip(&mut shapes, well_tap, true);
    shapes.add(pdk::NSDM, well_tap.grow(pdk::NSD_5A_ENC_DIFF));
    let well = Rect::new(
        well_x0 - pdk::DIFFTAP_10_NWELL_ENC_NTAP,
        contact_row_p - 200,
        well_x1 + pdk::DIFFTAP_10_NWELL_ENC_NTAP,
        well_tap_y1 + pdk::DIFFTAP_10_NWELL_ENC_NTAP,
    );
    shapes.add(pdk::NWELL, well);
    let vdd_y = track_y(track_of["VDD"]);
    shapes.add(
        pdk::MET1,
        Rect::new(vdd_column - STRAP_WIDTH / 2, vdd_y - STRAP_END, vdd_column + STRAP_WIDTH / 2, well_met1.y1),
    );
    geometry::via1(&mut shapes, vdd_column, vdd_y);

    // substrate ring
    let ring_x1 = (well.x1 + WELL_TO_RING).max(right + IMPLANT_CLEARANCE);
    let ring_y1 = well.y1 + WELL_TO_RING;
    let outer = Rect::new(0, 0, ring_x1 + TAP_WIDTH, ring_y1 + TAP_WIDTH);
    let ring_met1 = devices::tap_ring(&mut shapes, outer, pdk::PSDM);
    let vss_y = track_y(track_of["VSS"]);
    geometry::via1(&mut shapes, vss_column, vss_y);

    // labels
    shapes.label("VSS", pdk::MET1, ring_met1[0]);
    shapes.label("VDD", pdk::MET1, well_met1);
    for port in ports {
        if *port == "VDD" || *port == "VSS" {
            continue;
        }
        shapes.label(port, pdk::MET2, tracks[*port]);
    }

    Ok(ChannelBlock { shapes, tracks, straps })
}
