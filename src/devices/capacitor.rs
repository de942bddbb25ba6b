//! sky130_fd_pr__cap_mim_m3_1, the metal-insulator-metal capacitor between met3 and the MIM top
//! plate, about 2 fF/um2.

use crate::pdk;

/// Capacitance of the kit's MIM per area at the typical corner, F/um2.
pub const MIM_PER_UM2: f64 = 2e-15;

/// One MIM capacitor: its plates and its size, nm. The top plate is written first.
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub top: String,
    pub bottom: String,
    pub width: i64,
    pub length: i64,
}

/// Smallest side that the kit allows for a MIM top plate (capm.1).
pub const MIN_SIDE: i64 = 1000;

impl Capacitor {
    pub fn new(name: &str, top: &str, bottom: &str, width: i64, length: i64) -> Capacitor {
        Capacitor { name: name.into(), top: top.into(), bottom: bottom.into(), width, length }
    }

    pub fn check(&self) -> Result<(), String> {
        if self.width < MIN_SIDE || self.length < MIN_SIDE {
            return Err(format!("capacitor {}: a side under {} nm", self.name, MIN_SIDE));
        }
        if self.width % pdk::GRID != 0 || self.length % pdk::GRID != 0 {
            return Err(format!("capacitor {}: off the 5 nm grid", self.name));
        }
        Ok(())
    }

    /// Capacitance at the typical corner, F.
    pub fn value(&self) -> f64 {
        MIM_PER_UM2 * (self.width as f64 / 1000.0) * (self.length as f64 / 1000.0)
    }

    pub fn spice(&self) -> String {
        format!(
            "XC{} {} {} sky130_fd_pr__cap_mim_m3_1 W={} L={}",
            self.name,
            self.top,
            self.bottom,
            crate::devices::um(self.width),
            crate::devices::um(self.length)
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn value_and_line() {
        let c = Capacitor::new("N", "N", "VSS", 10_000, 25_000);
        assert!((c.value() - 0.5e-12).abs() < 1e-18);
        assert_eq!(c.spice(), "XCN N VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=25");
        assert!(c.check().is_ok());
        assert!(Capacitor::new("S", "A", "B", 995, 5000).check().is_err());
        assert!(Capacitor::new("G", "A", "B", 1002, 5000).check().is_err());
    }
}
