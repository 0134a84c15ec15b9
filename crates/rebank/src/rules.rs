//! The SKY130 rule table the generator draws to, and the sky130_fd_sc_hd template.
//!
//! Every length is in nanometres (the manufacturing grid is 5 nm).  Each rule carries the
//! name it has in the kit's rule decks (`$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc`
//! and Magic's `sky130A.tech`), so a number here can be traced to the kit.

/// One design rule: its kit name, its value in nm and what it limits.
#[derive(Debug, Clone, Copy)]
pub struct Rule {
    pub name: &'static str,
    pub nm: i64,
    pub what: &'static str,
}

macro_rules! rules {
    ($($id:ident = $name:literal, $nm:literal, $what:literal;)*) => {
        $(pub const $id: Rule = Rule { name: $name, nm: $nm, what: $what };)*
        /// All rules, for reports and for the rule re-check's messages.
        pub const ALL: &[Rule] = &[$($id),*];
    };
}

rules! {
    // diffusion (65/20)
    DIFF_WIDTH = "difftap.1", 150, "min. diff width";
    DIFF_SPACE = "difftap.3", 270, "min. diff/tap spacing";
    NWELL_ENC_PDIFF = "difftap.8", 180, "nwell enclosure of P+ diff";
    NDIFF_TO_NWELL = "difftap.9", 340, "N+ diff to nwell spacing";
    // poly (66/20)
    POLY_WIDTH = "poly.1a", 150, "min. poly width (= min. L)";
    POLY_SPACE = "poly.2", 210, "min. poly spacing";
    POLY_TO_DIFF = "poly.4", 75, "poly (off diff) to diff spacing";
    DIFF_EXT_PAST_GATE = "poly.7", 250, "diff extension beyond a gate";
    POLY_ENDCAP = "poly.8", 130, "poly extension beyond diff (endcap)";
    // local interconnect contact (66/44)
    LICON_SIZE = "licon.1", 170, "licon is a 0.17 um square";
    LICON_SPACE = "licon.2", 170, "min. licon spacing";
    LICON_DIFF_ENC = "licon.5a", 40, "diff enclosure of licon";
    LICON_DIFF_ENC_ONE_DIR = "licon.5c", 60, "diff enclosure of licon in one direction";
    LICON_POLY_ENC = "licon.8", 50, "poly enclosure of licon";
    LICON_POLY_ENC_ONE_DIR = "licon.8a", 80, "poly enclosure of licon in one direction";
    LICON_TO_GATE = "licon.11", 55, "licon on diff to gate spacing";
    POLY_LICON_TO_DIFF = "licon.14", 190, "licon on poly to diff spacing";
    POLY_LICON_TO_PDIFF = "licon.9+psdm.5a", 235, "licon on poly to P+ diff spacing";
    NPC_ENC_POLY_LICON = "licon.15", 100, "npc enclosure of licon on poly";
    LICON_DIFF_TO_NPC = "licon.4", 90, "licon on diff to npc spacing";
    // li1 (67/20)
    LI_WIDTH = "li.1", 170, "min. li1 width";
    LI_SPACE = "li.3", 170, "min. li1 spacing";
    LI_ENC_LICON = "li.5", 80, "li1 enclosure of licon on two opposite sides";
    LI_AREA = "li.6", 56100, "min. li1 area (in nm^2)";
    // mcon (67/44)
    MCON_SIZE = "ct.1", 170, "mcon is a 0.17 um square";
    MCON_SPACE = "ct.2", 190, "min. mcon spacing";
    LI_ENC_MCON = "ct.4", 0, "li1 enclosure of mcon";
    // met1 (68/20)
    M1_WIDTH = "m1.1", 140, "min. met1 width";
    M1_SPACE = "m1.2", 140, "min. met1 spacing";
    M1_ENC_MCON = "m1.4", 30, "met1 enclosure of mcon";
    M1_ENC_MCON_ONE_DIR = "m1.5", 60, "met1 enclosure of mcon on two opposite sides";
    M1_AREA = "m1.6", 83000, "min. met1 area (in nm^2)";
    M1_HOLE_AREA = "m1.7", 140000, "min. area of a hole in met1 (in nm^2)";
    // wells and implants
    NWELL_WIDTH = "nwell.1", 840, "min. nwell width";
    SDM_ENC_DIFF = "nsd.5a/psd.5a", 125, "n/psdm enclosure of diff";
    SDM_WIDTH = "nsdm.2/psdm.2", 380, "min. n/psdm width";
    HVTP_WIDTH = "hvtp.1", 380, "min. hvtp width";
    NPC_WIDTH = "npc.1", 270, "min. npc width";
    NPC_SPACE = "npc.2", 270, "min. npc spacing (merge if less)";
    // devices the template allows
    NFET_MIN_W = "template", 360, "nfet_01v8 W under areaid.standardc";
    PFET_HVT_MIN_W = "template", 420, "pfet_01v8_hvt min. W";
}

/// Area rules hold nm^2 in their `nm` field.
pub fn area_nm2(rule: Rule) -> i64 {
    rule.nm
}

/// The sky130_fd_sc_hd template (the kit's row, site and rail geometry); fixed, not rules.
pub mod template {
    /// Row height 2.72 um.
    pub const HEIGHT: i64 = 2720;
    /// The `unithd` site is 0.46 um wide.
    pub const SITE: i64 = 460;
    /// met1 VPWR/VGND rails: 0.48 um tall, centred on the cell's bottom and top edges.
    pub const RAIL_M1_HALF: i64 = 240;
    /// li1 rails under them: 0.17 um tall, centred likewise.
    pub const RAIL_LI_HALF: i64 = 85;
    /// Rail mcons sit at every site centre.
    pub const RAIL_MCON_OFFSET: i64 = 230;
    /// nwell band, overhanging the cell by 0.19 um left, right and top.
    pub const NWELL_Y0: i64 = 1305;
    pub const NWELL_Y1: i64 = 2910;
    pub const NWELL_OVERHANG: i64 = 190;
    /// Implant bands over the full cell width, as every kit cell draws them, so cells abut.
    pub const NSDM_Y0: i64 = -190;
    pub const NSDM_Y1: i64 = 1015;
    pub const PSDM_Y0: i64 = 1355;
    pub const PSDM_Y1: i64 = 2910;
    pub const HVTP_Y0: i64 = 1250;
    pub const HVTP_Y1: i64 = 2720;
    /// The poly-contact channel: an npc band over the full width.
    pub const NPC_Y0: i64 = 975;
    pub const NPC_Y1: i64 = 1345;
    /// Diffusion rows: nfets sit on y = 0.235, pfets hang from y = 2.485.
    pub const NDIFF_Y0: i64 = 235;
    pub const PDIFF_Y1: i64 = 2485;
    /// Highest nfet diffusion top and lowest pfet diffusion bottom (npc band - licon.4/npc, nwell).
    pub const NDIFF_Y1_MAX: i64 = 885;
    pub const PDIFF_Y0_MIN: i64 = 1485;
    /// Gate slots are one site wide; the routing grid has a column every quarter site
    /// (0.115 um) and a row every 0.17 um.
    pub const COL: i64 = 115;
    pub const ROW: i64 = 170;
    /// li1 node: a 0.17 um square on the grid (li.1, and exactly one mcon, ct.4).
    pub const LI_NODE_HALF_X: i64 = 85;
    pub const LI_NODE_HALF_Y: i64 = 85;
    /// met1 node: an mcon with m1.5 (0.06) enclosure in x and m1.4 (0.03) in y.
    pub const M1_NODE_HALF_X: i64 = 145;
    pub const M1_NODE_HALF_Y: i64 = 115;
    /// Router pin-access grid of sky130_fd_sc_hd: li1 tracks x = 0.23 + 0.46k, met1 tracks y = 0.17 + 0.34k.
    pub const TRACK_X0: i64 = 230;
    pub const TRACK_X_PITCH: i64 = 460;
    pub const TRACK_Y0: i64 = 170;
    pub const TRACK_Y_PITCH: i64 = 340;
    /// What OpenROAD's detailed router asks of a pin access point (pin access, measured on OpenROAD 26Q2 with
    /// a probe cell: flow/README.md): an mcon with its L1M1_PR met1 landing (0.29 x 0.23 um, the met1 node),
    /// and from the point a min.-width met1 wire (half width 0.07 um) reaching 0.49 um east, west, north or
    /// south, each kept the met1 spacing from other nets' metal.  One free direction is enough.
    pub const ACCESS_ESCAPE: i64 = 490;
    pub const ACCESS_ESCAPE_HALF_W: i64 = 70;
}
