// ============================================================================
// sizes.rs               Fixed list of extra primitive sizes
// ============================================================================

use crate::primitives::cascode::CascodeMirror;
use crate::primitives::mirror::Mirror;
use crate::primitives::pair::MatchedPair;
use crate::sky130::Device;

/// Mirrors of the size list, from the kit's minimum width up to 25 um fingers, which need a
/// tap on both sides of the row
pub fn mirrors() -> Vec<Mirror> {
    vec![
        Mirror::new("size_mirror_n_1to1_w0p42", Device::Nfet01v8)
            .unit(420, 150)
            .fingers(1)
            .ratio(1, 1),
        Mirror::new("size_mirror_p_1to2_w1", Device::Pfet01v8)
            .unit(1000, 500)
            .fingers(1)
            .ratio(1, 2),
        Mirror::new("size_mirror_n_2to3_w4", Device::Nfet01v8)
            .unit(4000, 500)
            .fingers(2)
            .ratio(2, 3),
        Mirror::new("size_mirror_p_1to8_w2", Device::Pfet01v8)
            .unit(2000, 1000)
            .fingers(1)
            .ratio(1, 8),
        Mirror::new("size_mirror_n_1to8_w10", Device::Nfet01v8)
            .unit(10000, 1000)
            .fingers(4)
            .ratio(1, 8),
        Mirror::new("size_mirror_p_1to1_w10", Device::Pfet01v8)
            .unit(10000, 2000)
            .fingers(2)
            .ratio(1, 1),
        Mirror::new("size_mirror_nlvt_1to4_w2", Device::Nfet01v8Lvt)
            .unit(2000, 500)
            .fingers(2)
            .ratio(1, 4),
        Mirror::new("size_mirror_p_2to3_w3", Device::Pfet01v8)
            .unit(3000, 350)
            .fingers(3)
            .ratio(2, 3),
        Mirror::new("size_mirror_nlvt_3to10_w18p55", Device::Nfet01v8Lvt)
            .unit(18550, 500)
            .fingers(1)
            .ratio(3, 10),
        Mirror::new("size_mirror_p_1to3_w25", Device::Pfet01v8)
            .unit(25000, 1000)
            .fingers(1)
            .ratio(1, 3),
    ]
}

/// Cascode mirrors of the size list
pub fn cascodes() -> Vec<CascodeMirror> {
    vec![
        CascodeMirror::new("size_cascode_n_1to2_w1", Device::Nfet01v8)
            .unit(1000, 500)
            .cascode_unit(1000, 500)
            .fingers(1)
            .ratio(1, 2),
        CascodeMirror::new("size_cascode_p_1to1_w4", Device::Pfet01v8)
            .unit(4000, 1000)
            .cascode_unit(2000, 500)
            .fingers(2)
            .ratio(1, 1),
        CascodeMirror::new("size_cascode_n_1to1_w2", Device::Nfet01v8)
            .unit(2000, 1000)
            .cascode_unit(2000, 1000)
            .fingers(1)
            .ratio(1, 1),
        CascodeMirror::new("size_cascode_nlvt_6to5_w12p15", Device::Nfet01v8Lvt)
            .unit(12150, 150)
            .cascode_unit(12150, 150)
            .fingers(2)
            .ratio(6, 5),
    ]
}

/// Matched pairs of the size list
pub fn pairs() -> Vec<MatchedPair> {
    vec![
        MatchedPair::new("size_pair_n_w0p84", Device::Nfet01v8)
            .unit(840, 150)
            .fingers(2),
        MatchedPair::new("size_pair_p_w10", Device::Pfet01v8)
            .unit(10000, 500)
            .fingers(2),
        MatchedPair::new("size_pair_p_w31p5", Device::Pfet01v8)
            .unit(31500, 500)
            .fingers(2),
    ]
}
