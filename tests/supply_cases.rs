//! The supply-less-signal reading against a hand sum of the branch currents of the same run.

use std::path::Path;

use thera::spice::Table;
use thera::spice::supply;

#[test]
fn reading_equals_the_hand_sum_of_the_branches() {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/supply_hand_sum");
    let run = Table::load(&folder.join("table.txt")).unwrap();
    let branches = Table::load(&folder.join("branches.txt")).unwrap();
    let reading = supply::peak(&run).unwrap();

    // Inv1 and the buffer carry their crowbar, the follower and the dummies their leakage; the
    // diode carries the negative input and the output its copy, so only their excess counts.
    let branch = |name: &str| branches.column(name).unwrap()[0];
    let input = run.column("iin").unwrap()[0];
    let delivered = run.column("ioutn").unwrap()[0];
    assert!(input < 0.0, "the case is a negative input");
    let own = branch("i_mp1") + branch("i_mp2") + branch("i_mpf") + branch("i_mpx0") + branch("i_mpx1");
    let hand = own + (branch("i_mpd") - input.abs()) + (branch("i_mpo") - delivered);

    assert!((reading.current - hand).abs() < 1e-12, "{} against {hand}", reading.current);
    // Inv1's crowbar is most of it, and the diode's own excess is tiny
    assert!(branch("i_mp1") > 0.5 * reading.current);
    assert!((branch("i_mpd") - input.abs()).abs() < 1e-10);
}
