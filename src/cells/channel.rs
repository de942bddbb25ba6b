//! Block layout in rows: two nfet rows along the bottom with a substrate tap between them, pfets
//! in an n-well row along the top, a routing channel of met2 tracks between them, and a substrate
//! tap ring around it all. Matched devices are drawn as strips of interleaved fingers with a dummy
//! at each end.
//!
//! Transistors are placed so that no two terminal columns of the block come within a pitch.
//! Each terminal strap then runs straight on met1 to its net's track and drops a via there; straps
//! never cross and tracks only cross straps on another layer. This trades width for a router that
//! cannot short two nets.

use std::collections::BTreeMap;

use super::{Device, Strip};
use crate::devices::{self, COLUMN_PITCH, Mos, Polarity, STRAP_WIDTH, TAP_WIDTH, Terminal};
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
/// From the lower nfet row's gate contacts to the tap between the nfet rows: clears the li and
/// met1 around the contacts.
const MIDDLE_TAP_CLEARANCE: i64 = 400;
/// Smallest space between two contact-implant strips (npc.2).
const NPC_SPACE: i64 = 270;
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

/// Something the rows hold: one transistor, or a strip of matched fingers.
#[derive(Clone, Debug)]
struct Item {
    name: String,
    polarity: Polarity,
    bulk: String,
    /// Finger size and count as drawn.
    size: Mos,
    /// Per finger: on the shared gate bar.
    joined: Vec<bool>,
    /// Net of each diffusion column and of each finger's gate.
    columns: Vec<String>,
    gates: Vec<String>,
    /// A pfet strip of a diode-connected mirror, drawn with its own wiring: sources run straight up
    /// to the well tap, drains join on two met1 bars beside the gate contacts, and the gate bar
    /// hangs on the diode's bar. Only the two bars reach the channel.
    bussed: bool,
}

impl Item {
    fn single(device: &Device) -> Item {
        let fingers = device.size.fingers as usize;
        let columns = (0..=fingers)
            .map(|c| if c % 2 == 0 { device.source.clone() } else { device.drain.clone() })
            .collect();
        Item {
            name: device.name.clone(),
            polarity: device.polarity,
            bulk: device.bulk.clone(),
            size: device.size,
            joined: vec![fingers > 1; fingers],
            columns,
            gates: vec![device.gate.clone(); fingers],
            bussed: false,
        }
    }

    fn strip(strip: &Strip) -> Result<Item, String> {
        let fingers = strip.fingers()?;
        let first = &strip.members[0];
        let mut columns = vec![fingers[0].left.clone()];
        columns.extend(fingers.iter().map(|f| f.right.clone()));
        let diode = strip.members.iter().any(|m| m.drain == first.gate);
        Ok(Item {
            name: format!("strip of {}", strip.members.iter().map(|m| m.name.as_str()).collect::<Vec<_>>().join(", ")),
            polarity: first.polarity,
            bulk: first.bulk.clone(),
            size: Mos::new(first.size.width, first.size.length, fingers.len() as u32),
            joined: fingers.iter().map(|f| f.member.is_some()).collect(),
            columns,
            gates: fingers.iter().map(|f| f.gate.clone()).collect(),
            bussed: diode && first.polarity == Polarity::P && strip.members.len() == 2,
        })
    }

    fn net(&self, pin: &devices::Pin) -> &str {
        match pin.terminal {
            Terminal::Gate => &self.gates[pin.index],
            _ => &self.columns[pin.index],
        }
    }

    /// The drawing, its pins by net, and the source pins that run to the rail instead.
    fn draw(&self, gate_contact_y: i64) -> Drawn {
        let mos = devices::draw_fingers(&self.size, &self.joined, gate_contact_y);
        if !self.bussed {
            let pins = mos.pins.iter().map(|p| NetPin { net: self.net(p).to_string(), x: p.x, y: p.y }).collect();
            // a gate contact past the diffusion needs its contact implant too
            let reach = mos.pins.iter().map(|p| p.x + pdk::LICON_1_SIZE / 2 + pdk::LICON_15_NPC_ENC).max().unwrap_or(0);
            let extent_x1 = mos.diffusion.x1.max(reach);
            return Drawn { extent_x1, shapes: mos.shapes, pins, rails: Vec::new(), diffusion: mos.diffusion };
        }
        self.draw_bussed(mos, gate_contact_y)
    }

    fn draw_bussed(&self, mos: devices::MosLayout, gate_contact_y: i64) -> Drawn {
        let mut shapes = mos.shapes;
        let source = &self.columns[0];

        // Drains and gates are wired on li here, so their met1 landings would be islands.
        let pad_centres: Vec<(i64, i64)> = mos
            .pins
            .iter()
            .filter(|p| p.terminal == Terminal::Gate || self.columns[p.index] != *source)
            .map(|p| (p.x, p.y + pdk::CT_1_SIZE / 2 + pdk::M1_5_ENC_MCON_ONE_DIR))
            .collect();
        shapes
            .rects
            .retain(|(layer, r)| !((*layer == pdk::MCON || *layer == pdk::MET1) && pad_centres.contains(&r.centre())));
        let diode = self.gates[self.joined.iter().position(|j| *j).unwrap()].clone();
        let other = self.columns.iter().find(|c| *c != source && **c != diode).cloned().unwrap_or_default();
        let column_x: Vec<i64> = mos.pins.iter().filter(|p| p.terminal != Terminal::Gate).map(|p| p.x).collect();
        let gate_pins: Vec<&devices::Pin> = mos.pins.iter().filter(|p| p.terminal == Terminal::Gate).collect();
        // an li riser from inside a column's li (or a gate contact) up to a height
        let middle = self.size.width / 2;
        let li_top = |x: i64, from: i64, to: i64, shapes: &mut Shapes| {
            shapes.add(pdk::LI, Rect::new(x - pdk::LI_1_WIDTH / 2, from, x + pdk::LI_1_WIDTH / 2, to + pdk::CT_1_SIZE / 2));
        };
        let bar_other = gate_contact_y + BUS_STEP;
        let bar_diode = gate_contact_y + 2 * BUS_STEP;
        let mut pins = Vec::new();
        let mut rails = Vec::new();
        let mut spans: BTreeMap<&str, (i64, i64)> = BTreeMap::new();

        // drains up to their bars, sources to the rail
        for (index, &x) in column_x.iter().enumerate() {
            let net = &self.columns[index];
            let pin = mos.pins.iter().find(|p| p.terminal != Terminal::Gate && p.index == index).unwrap();
            if net == source {
                rails.push((x, pin.y));
                continue;
            }
            let bar = if *net == diode { bar_diode } else { bar_other };
            li_top(x, middle, bar, &mut shapes);
            geometry::mcon(&mut shapes, x, bar);
            let span = spans.entry(if *net == diode { "diode" } else { "other" }).or_insert((x, x));
            span.0 = span.0.min(x);
            span.1 = span.1.max(x);
        }

        // the shared gate onto the diode's bar, and each dummy gate onto its outer column; the bar
        // reaches the gate contact where that lies past the diode's last drain
        for pin in gate_pins {
            if self.joined[pin.index] {
                li_top(pin.x, gate_contact_y, bar_diode, &mut shapes);
                geometry::mcon(&mut shapes, pin.x, bar_diode);
                let span = spans.entry("diode").or_insert((pin.x, pin.x));
                span.0 = span.0.min(pin.x);
                span.1 = span.1.max(pin.x);
            } else {
                let outer = if pin.index == 0 { column_x[0] } else { *column_x.last().unwrap() };
                shapes.add(
                    pdk::LI,
                    Rect::new(
                        outer.min(pin.x) - pdk::LI_1_WIDTH / 2,
                        gate_contact_y - pdk::LI_1_WIDTH / 2,
                        outer.max(pin.x) + pdk::LI_1_WIDTH / 2,
                        gate_contact_y + pdk::LI_1_WIDTH / 2,
                    ),
                );
                li_top(outer, middle, gate_contact_y, &mut shapes);
            }
        }

        // bars; the other net's bar runs on past the last column to meet its strap
        let half = (pdk::CT_1_SIZE + 2 * pdk::M1_5_ENC_MCON_ONE_DIR) / 2;
        let pad = pdk::CT_1_SIZE / 2 + pdk::M1_4_ENC_MCON;
        let last = *column_x.last().unwrap();
        let (d0, d1) = spans["diode"];
        shapes.add(pdk::MET1, Rect::new(d0 - pad, bar_diode - half, d1 + pad, bar_diode + half));
        pins.push(NetPin { net: diode, x: d0, y: bar_diode });
        let mut extent_x1 = mos.diffusion.x1;
        if let Some(&(o0, _)) = spans.get("other") {
            let strap_x = last + 2 * COLUMN_PITCH;
            shapes.add(pdk::MET1, Rect::new(o0 - pad, bar_other - half, strap_x + STRAP_WIDTH / 2, bar_other + half));
            pins.push(NetPin { net: other, x: strap_x, y: bar_other });
            extent_x1 = extent_x1.max(strap_x + STRAP_WIDTH / 2);
        }
        Drawn { shapes, pins, rails, diffusion: mos.diffusion, extent_x1 }
    }
}

/// Distance between the gate contact row of a bussed strip and its first bar, and between bars.
const BUS_STEP: i64 = 430;
/// Height that the bars of a bussed strip add on the channel side of its row.
const BUS_BAND: i64 = 2 * BUS_STEP + 145;

/// A pin by net: where a strap to the net's track starts.
#[derive(Clone, Debug)]
struct NetPin {
    net: String,
    x: i64,
    y: i64,
}

#[derive(Clone, Debug)]
struct Drawn {
    shapes: Shapes,
    pins: Vec<NetPin>,
    /// Source pins that run to the supply rail beyond the diffusion.
    rails: Vec<(i64, i64)>,
    diffusion: Rect,
    /// Right end of everything drawn.
    extent_x1: i64,
}

struct Placed {
    item: Item,
    drawn: Drawn,
    /// An nfet of the lower of the two nfet rows.
    lower: bool,
}

/// Draws the block. `ports` are labelled on their met2 tracks; VDD and VSS are labelled on the
/// n-well tap and on the ring.
pub fn draw(singles: &[Device], strips: &[Strip], ports: &[&str]) -> Result<ChannelBlock, String> {
    draw_with_exits(singles, strips, ports, &[])
}

/// Draws the block with the tracks of `exits` run out over the ring's right side, for a device
/// that the cell places beside the block.
pub fn draw_with_exits(singles: &[Device], strips: &[Strip], ports: &[&str], exits: &[&str]) -> Result<ChannelBlock, String> {
    // nfet strips first, so that the small nfets fill in around their few columns, and pfet
    // strips last, beside the small pfets that share nets with the small nfets
    let mut items = Vec::new();
    for strip in strips.iter().filter(|s| s.members.first().is_some_and(|m| m.polarity == Polarity::N)) {
        items.push(Item::strip(strip)?);
    }
    items.extend(singles.iter().map(Item::single));
    for strip in strips.iter().filter(|s| s.members.first().is_none_or(|m| m.polarity == Polarity::P)) {
        items.push(Item::strip(strip)?);
    }
    for item in &items {
        item.size.check().map_err(|e| format!("transistor {}: {e}", item.name))?;
    }
    let nfets: Vec<&Item> = items.iter().filter(|d| d.polarity == Polarity::N).collect();
    let pfets: Vec<&Item> = items.iter().filter(|d| d.polarity == Polarity::P).collect();
    for item in &nfets {
        if item.bulk != "VSS" {
            return Err(format!("nfet {} has its bulk on {}, the ring ties it to VSS", item.name, item.bulk));
        }
    }
    for item in &pfets {
        if item.bulk != "VDD" {
            return Err(format!("pfet {} has its bulk on {}, the well ties it to VDD", item.name, item.bulk));
        }
    }

    // nfet rows balanced by length, the longest in the lower row
    let mut lower_set = std::collections::BTreeSet::new();
    let mut by_length: Vec<usize> = (0..items.len()).collect();
    by_length.sort_by_key(|&i| std::cmp::Reverse(devices::strip_length(&items[i].size, &items[i].joined)));
    let (mut upper_load, mut lower_load) = (0, 0);
    for &i in by_length.iter().filter(|&&i| items[i].polarity == Polarity::N) {
        let length = devices::strip_length(&items[i].size, &items[i].joined) + DEVICE_GAP;
        if lower_load <= upper_load {
            lower_set.insert(i);
            lower_load += length;
        } else {
            upper_load += length;
        }
    }

    // Each transistor has its gate contacts just above its own diffusion, so that a narrow one
    // in a tall row reaches its track on met1 rather than on a long poly runner over the well.
    let contact_of = |item: &Item| pdk::snap_up(item.size.width + devices::GATE_CONTACT_RISE);
    let deepest = |lower: Option<bool>, polarity: Polarity| {
        items
            .iter()
            .enumerate()
            .filter(|(i, item)| item.polarity == polarity && lower.is_none_or(|l| lower_set.contains(i) == l))
            .map(|(_, item)| contact_of(item) + if item.bussed { BUS_BAND } else { 0 })
            .max()
            .unwrap_or(0)
    };
    let contact_low = deepest(Some(true), Polarity::N);
    let contact_n = deepest(Some(false), Polarity::N);
    let depth_p = deepest(None, Polarity::P);

    // ring and the left supply column
    let ring_inner_x0 = TAP_WIDTH;
    let well_x0 = ring_inner_x0 + IMPLANT_CLEARANCE;
    let vdd_column = well_x0 + STRAP_WIDTH / 2;
    let first_x = pdk::snap_up(
        (ring_inner_x0 + IMPLANT_CLEARANCE).max(vdd_column + COLUMN_PITCH - devices::END_COLUMN),
    );

    // rows, bottom up
    // Two nfet rows share the width, because the long nfets outnumber the pfets. Straps of the
    // lower row pass the upper one on columns of their own. A substrate tap between the rows keeps
    // every nfet within the latch-up distance of a tap.
    let row_low = TAP_WIDTH + IMPLANT_CLEARANCE;
    let middle_tap_y0 = pdk::snap_up(row_low + contact_low + MIDDLE_TAP_CLEARANCE);
    let row_n = pdk::snap_up(middle_tap_y0 + TAP_WIDTH + IMPLANT_CLEARANCE);
    let contact_row_n = row_n + contact_n;
    let mut shapes = Shapes::new();
    let mut placed = Vec::new();
    // In the given order, each row with its own cursor, so that a cell can keep the devices of
    // a sensitive node together. A transistor slides right until none of its columns comes
    // within a pitch of a column already placed, so every column stays unique.
    let mut cursor_n = first_x;
    let mut cursor_low = first_x;
    let mut cursor_p = first_x;
    let mut taken: Vec<i64> = vec![vdd_column];
    for (index, item) in items.iter().enumerate() {
        let mut drawn = item.draw(contact_of(item));
        let lower = lower_set.contains(&index);
        let cursor = match item.polarity {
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
        drawn.extent_x1 += x;
        for pin in drawn.pins.iter_mut() {
            pin.x += x;
            taken.push(pin.x);
        }
        for rail in drawn.rails.iter_mut() {
            rail.0 += x;
        }
        *cursor = drawn.extent_x1 + DEVICE_GAP;
        placed.push(Placed {
            item: item.clone(),
            drawn,
            lower,
        });
    }
    let last_x = cursor_n.max(cursor_low).max(cursor_p) - DEVICE_GAP;

    // nets and their columns
    let mut columns: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    for p in &placed {
        for pin in &p.drawn.pins {
            columns.entry(pin.net.clone()).or_default().push(pin.x);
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
    // An exit takes a column past every other, so its track is the last on its line.
    for (k, exit) in exits.iter().enumerate() {
        if *exit == "VDD" || *exit == "VSS" || !columns.contains_key(*exit) {
            return Err(format!("exit {exit} is a rail or reaches no transistor"));
        }
        columns.get_mut(*exit).unwrap().push(last_x + (k as i64 + 1) * COLUMN_PITCH);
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
    let row_p_top = contact_row_p + depth_p;

    // place the rows
    // Every row has one line of gate contacts on its channel side, and each transistor's
    // diffusion hangs away from the channel by its own width, so that straps stay short.
    let contact_line = |p: &Placed| -> i64 {
        match p.item.polarity {
            Polarity::N if p.lower => row_low + contact_low,
            Polarity::N => row_n + contact_n,
            Polarity::P => contact_row_p + if p.item.bussed { BUS_BAND } else { 0 },
        }
    };
    for p in placed.iter_mut() {
        let line = contact_line(p);
        let contact = contact_of(&p.item);
        if p.item.polarity == Polarity::N {
            let base = line - contact;
            p.drawn.shapes.shift(0, base);
            p.drawn.diffusion = p.drawn.diffusion.shift(0, base);
            for pin in p.drawn.pins.iter_mut() {
                pin.y += base;
            }
            for rail in p.drawn.rails.iter_mut() {
                rail.1 += base;
            }
        } else {
            let top = line + contact;
            p.drawn.shapes.flip_y(0);
            p.drawn.shapes.shift(0, top);
            p.drawn.diffusion = p.drawn.diffusion.flip_y(0).shift(0, top);
            for pin in p.drawn.pins.iter_mut() {
                pin.y = top - pin.y;
            }
            for rail in p.drawn.rails.iter_mut() {
                rail.1 = top - rail.1;
            }
        }
    }

    // straps and vias
    let mut straps = Vec::new();
    for p in &placed {
        for pin in &p.drawn.pins {
            let net = pin.net.as_str();
            let y = track_y(track_of[net]);
            let strap = match p.item.polarity {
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
            .filter(|p| p.item.polarity == polarity && p.lower == lower)
            .map(|p| p.drawn.diffusion)
            .reduce(|a, b| a.union(&b))
    };
    let mut right = last_x;
    for lower in [false, true] {
        if let Some(extent) = row_extent(Polarity::N, lower) {
            shapes.add(pdk::NSDM, extent.grow(pdk::NSD_5A_ENC_DIFF));
            right = right.max(extent.x1);
        }
    }
    let well_tap_y0 = row_p_top + IMPLANT_CLEARANCE;
    let well_tap_y1 = well_tap_y0 + TAP_WIDTH;
    if let Some(extent) = row_extent(Polarity::P, false) {
        shapes.add(pdk::PSDM, extent.grow(pdk::NSD_5A_ENC_DIFF));
        right = right.max(extent.x1);
    }
    // Contact implant along each transistor's gate contacts, reaching halfway into the gaps so
    // that neighbours at other heights meet it rather than come close.
    // Strips on one line closer than the implant's spacing are merged.
    let mut npc: BTreeMap<i64, Vec<(i64, i64)>> = BTreeMap::new();
    for p in &placed {
        let x0 = p.drawn.diffusion.x0 - DEVICE_GAP / 2;
        let x1 = p.drawn.diffusion.x1.max(p.drawn.extent_x1) + DEVICE_GAP / 2;
        npc.entry(contact_line(p)).or_default().push((x0, x1));
    }
    for (y, mut spans) in npc {
        spans.sort();
        let mut merged: Vec<(i64, i64)> = Vec::new();
        for (x0, x1) in spans {
            match merged.last_mut() {
                Some(last) if x0 - last.1 < NPC_SPACE => last.1 = last.1.max(x1),
                _ => merged.push((x0, x1)),
            }
        }
        for (x0, x1) in merged {
            shapes.add(pdk::NPC, devices::npc_strip(x0, x1, y));
        }
    }

    // n-well tap along the top, tied down to the VDD track by the left column
    let well_x1 = right;
    let well_tap = Rect::new(well_x0, well_tap_y0, well_x1, well_tap_y1);
    let well_met1 = devices::tap_strip(&mut shapes, well_tap, true);

    // sources of bussed strips straight up to the well tap
    for p in &placed {
        for &(x, y) in &p.drawn.rails {
            let pad = pdk::CT_1_SIZE + 2 * pdk::M1_5_ENC_MCON_ONE_DIR;
            shapes.add(pdk::MET1, Rect::new(x - STRAP_WIDTH / 2, y - pad, x + STRAP_WIDTH / 2, well_met1.y0 + pdk::GRID));
        }
    }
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
    for exit in exits {
        let track = tracks.get_mut(*exit).unwrap();
        track.x1 = outer.x1;
        shapes.add(pdk::MET2, *track);
    }

    // substrate tap between the nfet rows, on li only so that the lower row's straps cross it,
    // and joined to the ring's sides
    let middle_tap = Rect::new(0, middle_tap_y0, outer.x1, middle_tap_y0 + TAP_WIDTH);
    devices::tap_strip_li(&mut shapes, middle_tap, TAP_WIDTH + pdk::LICON_2_SPACE);
    shapes.add(pdk::PSDM, middle_tap.grow(pdk::NSD_5A_ENC_DIFF));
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
