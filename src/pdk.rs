//! SKY130 layers, the drawing rules that the generator uses, and device names.
//!
//! Every length is in nanometres. Rule names follow the SKY130 periphery rule manual. Each value was
//! read from the Magic tech file (sky130A.tech, full style) and the KLayout deck (sky130A_mr.drc);
//! where the two differ the stricter one is kept.

/// GDS layer and datatype of one drawing layer.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub layer: i16,
    pub datatype: i16,
}

const fn layer(layer: i16, datatype: i16) -> Layer {
    Layer { layer, datatype }
}

// drawing layers
pub const NWELL: Layer = layer(64, 20);
pub const DIFF: Layer = layer(65, 20);
pub const TAP: Layer = layer(65, 44);
pub const POLY: Layer = layer(66, 20);
pub const LICON: Layer = layer(66, 44);
pub const LI: Layer = layer(67, 20);
pub const MCON: Layer = layer(67, 44);
pub const MET1: Layer = layer(68, 20);
pub const VIA1: Layer = layer(68, 44);
pub const MET2: Layer = layer(69, 20);
pub const VIA2: Layer = layer(69, 44);
pub const MET3: Layer = layer(70, 20);
pub const NSDM: Layer = layer(93, 44);
pub const PSDM: Layer = layer(94, 20);
pub const NPC: Layer = layer(95, 20);
/// Poly resistor marker and the implant of the 2 kOhm/sq resistor.
pub const POLYRES: Layer = layer(66, 13);
pub const URPM: Layer = layer(79, 20);
pub const BOUNDARY: Layer = layer(235, 4);

// label and pin purposes
pub const LI_LABEL: Layer = layer(67, 5);
pub const MET1_LABEL: Layer = layer(68, 5);
pub const MET2_LABEL: Layer = layer(69, 5);
pub const MET3_LABEL: Layer = layer(70, 5);
pub const MET1_PIN: Layer = layer(68, 16);
pub const MET2_PIN: Layer = layer(69, 16);

/// The label layer that belongs to a routing layer, if it has one.
pub fn label_of(layer: Layer) -> Option<Layer> {
    match layer {
        MET1 => Some(MET1_LABEL),
        MET2 => Some(MET2_LABEL),
        MET3 => Some(MET3_LABEL),
        LI => Some(LI_LABEL),
        _ => None,
    }
}

/// Manufacturing grid.
pub const GRID: i64 = 5;

// n-well
pub const NWELL_1_WIDTH: i64 = 840;
pub const NWELL_2A_SPACE: i64 = 1270;

// diffusion and tap
pub const DIFFTAP_1_WIDTH: i64 = 150;
pub const DIFFTAP_2_FET_WIDTH: i64 = 420;
pub const DIFFTAP_3_SPACE: i64 = 270;
pub const DIFFTAP_8_NWELL_ENC_PDIFF: i64 = 180;
pub const DIFFTAP_9_NDIFF_TO_NWELL: i64 = 340;
pub const DIFFTAP_10_NWELL_ENC_NTAP: i64 = 180;
pub const DIFFTAP_11_PTAP_TO_NWELL: i64 = 130;

// implants
pub const NSD_1_WIDTH: i64 = 380;
pub const NSD_2_SPACE: i64 = 380;
pub const NSD_5A_ENC_DIFF: i64 = 125;

// poly
pub const POLY_1A_WIDTH: i64 = 150;
pub const POLY_2_SPACE: i64 = 210;
pub const POLY_4_TO_DIFF: i64 = 75;
pub const POLY_5_TO_TAP: i64 = 55;
pub const POLY_7_DIFF_EXT: i64 = 250;
pub const POLY_8_ENDCAP: i64 = 130;

// local interconnect contact
pub const LICON_1_SIZE: i64 = 170;
pub const LICON_2_SPACE: i64 = 170;
pub const LICON_5A_DIFF_ENC: i64 = 40;
pub const LICON_5C_DIFF_ENC_ONE_DIR: i64 = 60;
pub const LICON_7_TAP_ENC_ONE_DIR: i64 = 120;
pub const LICON_8_POLY_ENC: i64 = 50;
pub const LICON_8A_POLY_ENC_ONE_DIR: i64 = 80;
pub const LICON_11_TO_GATE: i64 = 55;
pub const LICON_14_POLY_CONTACT_TO_DIFF: i64 = 190;
// licon.9 with psdm.5a: poly contact to p-diffusion
pub const LICON_9_POLY_CONTACT_TO_PDIFF: i64 = 235;
pub const LICON_4_DIFF_CONTACT_TO_NPC: i64 = 90;
pub const LICON_15_NPC_ENC: i64 = 100;
pub const NPC_1_WIDTH: i64 = 270;

// local interconnect
pub const LI_1_WIDTH: i64 = 170;
pub const LI_3_SPACE: i64 = 170;
pub const LI_5_ENC_ONE_DIR: i64 = 80;
pub const LI_6_AREA: i64 = 56_100; // nm2

// metal contact and metal 1
pub const CT_1_SIZE: i64 = 170;
pub const CT_2_SPACE: i64 = 190;
pub const M1_1_WIDTH: i64 = 140;
pub const M1_2_SPACE: i64 = 140;
pub const M1_4_ENC_MCON: i64 = 30;
pub const M1_5_ENC_MCON_ONE_DIR: i64 = 60;
pub const M1_6_AREA: i64 = 83_000;

// via 1 and metal 2
pub const VIA_1A_SIZE: i64 = 150;
pub const VIA_2_SPACE: i64 = 170;
pub const VIA_4A_M1_ENC: i64 = 55;
pub const VIA_5A_M1_ENC_ONE_DIR: i64 = 85;
pub const M2_1_WIDTH: i64 = 140;
pub const M2_2_SPACE: i64 = 140;
pub const M2_4_ENC_VIA: i64 = 55;
pub const M2_5_ENC_VIA_ONE_DIR: i64 = 85;
pub const M2_6_AREA: i64 = 67_600;

/// True when a rectangle meets a minimum-area rule given in nm2.
pub fn area_ok(width: i64, height: i64, rule: i64) -> bool {
    width * height >= rule
}

/// Rounds a length up to the manufacturing grid.
pub fn snap_up(value: i64) -> i64 {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

/// Process kits that the tool can write for, with the folder under PDK_ROOT.
pub const KITS: &[&str] = &["sky130A"];

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";

/// Corner names of the combined ngspice library.
pub const CORNERS: &[&str] = &["tt", "ss", "ff", "sf", "fs"];

/// The combined model library of a kit.
pub fn model_library(pdk_root: &std::path::Path, kit: &str) -> std::path::PathBuf {
    pdk_root.join(kit).join("libs.tech/combined/sky130.lib.spice")
}

/// Resistor and capacitor corner that the specification pairs with a process corner: ss with
/// high, ff with low, every other corner typical.
pub fn passive_corner(process: &str) -> &'static str {
    match process {
        "ss" => "high",
        "ff" => "low",
        _ => "nom",
    }
}

/// Model lines of one corner from the kit's continuous models, the process corner's devices with
/// the resistors and capacitors of its paired passive corner, and device mismatch if asked. The combined library's own `.lib`
/// sections keep the passives typical, so the resistor spread would be lost through them.
pub fn corner_header(pdk_root: &std::path::Path, kit: &str, process: &str, mismatch: bool) -> Result<String, String> {
    if !CORNERS.contains(&process) {
        return Err(format!("unknown corner '{process}'; the corners are {}", CORNERS.join(", ")));
    }
    let root = pdk_root.join(kit).join("libs.tech/combined");
    let passive = passive_corner(process);
    let rescap = match passive {
        "high" => "res_high__cap_high",
        "low" => "res_low__cap_low",
        _ => "res_typical__cap_typical",
    };
    let mut text = format!(
        ".param MC_MM_SWITCH={}\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n",
        u8::from(mismatch)
    );
    let files = [
        format!("continuous/parameters_fet_{process}.spice"),
        format!("continuous/parameters_res_{passive}.spice"),
        format!("continuous/parameters_cap_{passive}.spice"),
        "continuous/models_global.spice".into(),
        "continuous/models_fet.spice".into(),
        "continuous/models_bjt.spice".into(),
        "continuous/models_diodes.spice".into(),
        "continuous/models_resistors.spice".into(),
        "continuous/models_capacitors.spice".into(),
        format!("corners/{process}.spice"),
        format!("corners/{process}/specialized_cells.spice"),
        format!("rescap/{rescap}.spice"),
        format!("rescap/{rescap}__lin.spice"),
    ];
    for file in files {
        let path = root.join(&file);
        if !path.is_file() {
            return Err(format!("no model file {}", path.display()));
        }
        text.push_str(&format!(".include \"{}\"\n", path.display()));
    }
    Ok(text)
}
