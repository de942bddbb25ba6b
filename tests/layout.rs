//! The drawing against the netlist of the same cell.

use thera::cells;
use thera::devices::Polarity;
use thera::geometry::Rect;
use thera::pdk;

fn intersection(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect {
        x0: a.x0.max(b.x0),
        y0: a.y0.max(b.y0),
        x1: a.x1.min(b.x1),
        y1: a.y1.min(b.y1),
    };
    (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
}

/// Gates as drawn: poly over diffusion, with W across the diffusion and L along the current.
fn drawn_gates(cell: &dyn cells::Cell) -> Vec<(Polarity, i64, i64)> {
    let shapes = cell.layout().unwrap();
    let wells: Vec<Rect> = shapes.on(pdk::NWELL).copied().collect();
    let mut gates = Vec::new();
    for diffusion in shapes.on(pdk::DIFF) {
        for poly in shapes.on(pdk::POLY) {
            if let Some(gate) = intersection(diffusion, poly) {
                // a gate crosses its diffusion from edge to edge
                assert_eq!(gate.height(), diffusion.height(), "poly ends inside a diffusion at {gate:?}");
                let polarity = if wells.iter().any(|w| w.contains(&gate)) { Polarity::P } else { Polarity::N };
                gates.push((polarity, gate.height(), gate.width()));
            }
        }
    }
    gates.sort_by_key(|g| (g.0 == Polarity::P, g.1, g.2));
    gates
}

fn netlist_gates(cell: &dyn cells::Cell) -> Vec<(Polarity, i64, i64)> {
    let mut gates = Vec::new();
    for device in cell.devices() {
        for _ in 0..device.size.fingers {
            gates.push((device.polarity, device.size.width, device.size.length));
        }
    }
    gates.sort_by_key(|g| (g.0 == Polarity::P, g.1, g.2));
    gates
}

/// The cells that have a layout.
fn drawn_cells() -> Vec<(&'static str, Box<dyn cells::Cell>)> {
    cells::cell_names()
        .into_iter()
        .map(|name| (name, cells::by_name(name).unwrap()))
        .filter(|(_, cell)| cell.drawn())
        .collect()
}

#[test]
fn drawn_sizes_equal_the_netlist() {
    for (name, cell) in drawn_cells() {
        assert_eq!(drawn_gates(cell.as_ref()), netlist_gates(cell.as_ref()), "cell {name}");
    }
}

#[test]
fn drawn_resistors_equal_the_netlist() {
    let mut seen = 0;
    for (name, cell) in drawn_cells() {
        let shapes = cell.layout().unwrap();
        let mut drawn: Vec<(i64, i64)> = shapes.on(pdk::POLYRES).map(|r| (r.width(), r.height())).collect();
        let mut listed: Vec<(i64, i64)> = cell.resistors().iter().map(|r| (r.width, r.length)).collect();
        drawn.sort();
        listed.sort();
        assert_eq!(drawn, listed, "cell {name}");
        seen += listed.len();
    }
    assert!(seen > 0, "no cell draws a resistor");
}

#[test]
fn every_port_is_labelled_on_metal() {
    for (name, cell) in drawn_cells() {
        let shapes = cell.layout().unwrap();
        for port in cell.ports() {
            let label = shapes
                .labels
                .iter()
                .find(|l| l.text == port)
                .unwrap_or_else(|| panic!("{name}: port {port} has no label"));
            let metal = [pdk::MET1, pdk::MET2, pdk::MET3]
                .into_iter()
                .find(|m| pdk::label_of(*m) == Some(label.layer))
                .unwrap_or_else(|| panic!("{name}: label {port} is not on a metal"));
            let point = Rect::new(label.x, label.y, label.x + 1, label.y + 1);
            assert!(
                shapes.on(metal).any(|r| r.contains(&point)),
                "{name}: label {port} sits on no {metal:?} shape"
            );
        }
        let labels: Vec<&str> = shapes.labels.iter().map(|l| l.text.as_str()).collect();
        for text in labels {
            assert!(cell.ports().contains(&text), "{name}: label {text} names no port");
        }
    }
}

#[test]
fn unknown_cell_is_refused() {
    let error = cells::by_name("nosuchcell").err().expect("an unknown cell must fail");
    assert!(error.contains("nosuchcell"));
}
