// ============================================================================
// preamp_cells.rs        Stage and bias netlists, GDS and refusals
// ============================================================================

use gds21::{GdsElement, GdsLibrary};
use mirrorkit::preamp::bias::Bias;
use mirrorkit::preamp::stage::Stage;
use mirrorkit::primitives::cascode::CascodeMirror;
use mirrorkit::primitives::fingers::Fingers;
use mirrorkit::primitives::Mirror;
use mirrorkit::sky130::Device;
use mirrorkit::write::{gds, spice};
use mirrorkit::Error;
use std::collections::BTreeMap;

/// Active fingers as (model, W, L, drain, gate, source, body), with a count of each
fn devices(
    text: &str,
) -> BTreeMap<(String, String, String, String, String, String, String), usize> {
    let mut found = BTreeMap::new();
    for line in text.lines().filter(|l| l.starts_with('X')) {
        let f: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(f.len(), 9, "{line}");
        assert_eq!(f[8], "nf=1", "{line}");
        let key = (
            f[5].trim_start_matches("sky130_fd_pr__").to_string(),
            f[6].to_string(),
            f[7].to_string(),
            f[1].to_string(),
            f[2].to_string(),
            f[3].to_string(),
            f[4].to_string(),
        );
        *found.entry(key).or_insert(0) += 1;
    }
    found
}

fn count(
    found: &BTreeMap<(String, String, String, String, String, String, String), usize>,
    row: [&str; 7],
) -> usize {
    let key = (
        row[0].to_string(),
        row[1].to_string(),
        row[2].to_string(),
        row[3].to_string(),
        row[4].to_string(),
        row[5].to_string(),
        row[6].to_string(),
    );
    let swapped = (
        key.0.clone(),
        key.1.clone(),
        key.2.clone(),
        key.5.clone(),
        key.4.clone(),
        key.3.clone(),
        key.6.clone(),
    );
    found.get(&key).copied().unwrap_or(0)
        + if key != swapped {
            found.get(&swapped).copied().unwrap_or(0)
        } else {
            0
        }
}

// ----------------------------------------------------------------------------
// Stage
// ----------------------------------------------------------------------------

#[test]
fn stage_spice_has_the_devices_sizes_and_port_order() {
    let text = spice::netlist(&Stage::chosen().build().unwrap()).unwrap();
    assert!(text.contains("\n.subckt preamp_stage X Y G PB NBIAS VCAS VDD VSS\n"));
    assert!(!text.to_ascii_lowercase().contains(" m="));
    let found = devices(&text);
    let lvt = "nfet_01v8_lvt";
    for (row, expected) in [
        ([lvt, "W=10", "L=1.5", "D1", "G", "VSS", "VSS"], 2),
        ([lvt, "W=10", "L=1.5", "D4", "G", "VSS", "VSS"], 6),
        ([lvt, "W=10", "L=0.15", "X", "VCAS", "D1", "VSS"], 2),
        ([lvt, "W=10", "L=0.15", "Y", "VCAS", "D4", "VSS"], 6),
        ([lvt, "W=10", "L=0.15", "VDD", "X", "G", "VSS"], 4),
        (
            ["nfet_01v8", "W=1.6", "L=2", "G", "NBIAS", "VSS", "VSS"],
            10,
        ),
        (["pfet_01v8", "W=25", "L=1", "X", "PB", "VDD", "VDD"], 4),
        (["pfet_01v8", "W=25", "L=1", "Y", "PB", "VDD", "VDD"], 12),
        (["nfet_01v8", "W=5", "L=0.87", "VSS", "X", "VSS", "VSS"], 8),
    ] {
        assert_eq!(count(&found, row), expected, "{row:?}");
    }

    // every other finger is a dummy with its gate on the supply
    let active: usize = 2 + 6 + 2 + 6 + 4 + 10 + 4 + 12 + 8;
    let dummies = text
        .lines()
        .filter(|l| l.starts_with('X'))
        .filter(|l| {
            let f: Vec<&str> = l.split_whitespace().collect();
            f[2] == "VSS" || f[2] == "VDD"
        })
        .count();
    assert_eq!(
        text.lines().filter(|l| l.starts_with('X')).count(),
        active + dummies
    );
}

fn structure_layers_and_labels(name: &str, bytes: Vec<u8>) -> (Vec<(i16, i16)>, Vec<String>) {
    let library = GdsLibrary::from_bytes(bytes).unwrap();
    assert_eq!(library.structs.len(), 1);
    let top = &library.structs[0];
    assert_eq!(top.name, name);
    let mut layers = Vec::new();
    let mut labels = Vec::new();
    for element in &top.elems {
        match element {
            GdsElement::GdsBoundary(b) => layers.push((b.layer, b.datatype)),
            GdsElement::GdsTextElem(t) => labels.push(t.string.clone()),
            _ => {}
        }
    }
    labels.sort();
    (layers, labels)
}

#[test]
fn stage_gds_carries_the_top_cell_layers_and_labels() {
    let (layers, labels) = structure_layers_and_labels(
        "preamp_stage",
        gds::bytes(&Stage::chosen().build().unwrap()).unwrap(),
    );
    for layer in [
        (64, 20),
        (65, 20),
        (65, 44),
        (125, 44),
        (69, 44),
        (70, 20),
        (235, 4),
    ] {
        assert!(layers.contains(&layer), "{layer:?}");
    }
    let mut ports: Vec<&str> = mirrorkit::preamp::stage::PORTS.to_vec();
    ports.sort();
    // VSS is labelled on its bus and on its track
    let mut expected: Vec<String> = ports.iter().map(|p| p.to_string()).collect();
    expected.push("VSS".to_string());
    expected.sort();
    assert_eq!(labels, expected);
}

#[test]
fn stage_refuses_a_cascode_of_other_fingers() {
    let mut stage = Stage::chosen();
    stage.n1c = Fingers::new(10_000, 150, 3);
    assert!(matches!(stage.build(), Err(Error::Parameter { name, .. }) if name == "n1c"));
}

// ----------------------------------------------------------------------------
// Bias
// ----------------------------------------------------------------------------

#[test]
fn bias_spice_has_the_branches_and_port_order() {
    let text = spice::netlist(&Bias::chosen().build().unwrap()).unwrap();
    assert!(text.contains("\n.subckt preamp_bias IREF PBA PBO NBIAS VCAS NDAC VDDA VDDO VSSA\n"));
    assert!(!text.to_ascii_lowercase().contains(" m="));
    let found = devices(&text);
    for (row, expected) in [
        (
            ["nfet_01v8", "W=1.6", "L=2", "IREF", "IREF", "VSSA", "VSSA"],
            2,
        ),
        (
            ["nfet_01v8", "W=1.6", "L=2", "PBA", "IREF", "VSSA", "VSSA"],
            13,
        ),
        (
            ["nfet_01v8", "W=1.6", "L=2", "PBO", "IREF", "VSSA", "VSSA"],
            13,
        ),
        (
            ["pfet_01v8", "W=25", "L=1", "PBA", "PBA", "VDDA", "VDDA"],
            4,
        ),
        (
            ["pfet_01v8", "W=25", "L=1", "VCAS", "PBA", "VDDA", "VDDA"],
            1,
        ),
        (
            ["pfet_01v8", "W=25", "L=1", "PBO", "PBO", "VDDO", "VDDO"],
            4,
        ),
    ] {
        assert_eq!(count(&found, row), expected, "{row:?}");
    }

    // no capacitor or filter device ties PBA or PBO to VSSA
    for line in text.lines().filter(|l| l.starts_with('X')) {
        let f: Vec<&str> = line.split_whitespace().collect();
        if f[2] == "PBA" || f[2] == "PBO" {
            assert!(f[1] != "VSSA" && f[3] != "VSSA", "{line}");
        }
    }
}

// ----------------------------------------------------------------------------
// Gate-port options of the primitives
// ----------------------------------------------------------------------------

#[test]
fn gate_port_mirrors_have_a_g_port_and_no_diode() {
    let mirror = Mirror::new("m", Device::Pfet01v8)
        .unit(4_000, 1_000)
        .fingers(2)
        .ratio(1, 3)
        .gate_port()
        .build()
        .unwrap();
    assert_eq!(mirror.ports, ["IN", "OUT", "G", "VDD"]);
    assert!(mirror.devices.iter().all(|d| d.gate != "IN"));

    let cascode = CascodeMirror::new("c", Device::Nfet01v8Lvt)
        .unit(4_000, 1_000)
        .fingers(2)
        .ratio(1, 3)
        .gate_port()
        .build()
        .unwrap();
    assert_eq!(cascode.ports, ["IN", "OUT", "CAS", "G", "VSS"]);
    assert!(cascode.devices.iter().all(|d| d.gate != "IN"));
}

#[test]
fn gate_port_mirrors_refuse_what_the_plain_ones_refuse() {
    let parameter = |result: mirrorkit::Result<mirrorkit::Cell>| match result {
        Err(Error::Parameter { name, .. }) => name,
        other => panic!("expected a parameter error, got {other:?}"),
    };
    let mirror = || {
        Mirror::new("m", Device::Pfet01v8)
            .unit(4_000, 1_000)
            .fingers(2)
            .gate_port()
    };
    assert_eq!(parameter(mirror().ratio(0, 3).build()), "ratio");
    assert_eq!(
        parameter(mirror().fingers(3).ratio(1, 3).build()),
        "fingers"
    );
    assert_eq!(
        parameter(mirror().unit(800, 1_000).ratio(1, 3).build()),
        "w"
    );
    let cascode = || {
        CascodeMirror::new("c", Device::Nfet01v8Lvt)
            .unit(4_000, 1_000)
            .fingers(2)
            .gate_port()
    };
    assert_eq!(parameter(cascode().ratio(3, 0).build()), "ratio");
    assert_eq!(
        parameter(cascode().cascode_unit(4_000, 100).ratio(1, 3).build()),
        "cascode l"
    );
    match Mirror::new("m", Device::Pfet01v8)
        .unit(60_000, 1_000)
        .fingers(2)
        .ratio(1, 1)
        .gate_port()
        .build()
    {
        Err(Error::Rule { rule, .. }) => assert_eq!(rule, "LU.3"),
        other => panic!("expected LU.3, got {other:?}"),
    }
}

// ----------------------------------------------------------------------------
// Stage 5 with the gain trim
// ----------------------------------------------------------------------------

#[test]
fn trimmed_stage_has_the_code_ports_segments_and_partners() {
    use mirrorkit::preamp::trim::Trim;
    let text = spice::netlist(&Stage::trimmed().build().unwrap()).unwrap();
    assert!(text
        .contains("\n.subckt preamp_stage5 X Y G PB NBIAS VCAS GAIN0 GAIN1 GAIN2 GAIN3 VDD VSS\n"));
    assert!(!text.to_ascii_lowercase().contains(" m="));
    let trim = Trim::chosen();
    let found = devices(&text);
    let w = |nm: i64| mirrorkit::geometry::format_um(nm);
    let segment = (w(trim.segment.width), w(trim.segment.length));
    for bit in 0..4 {
        let drain = format!("DG{bit}");
        let segments = count(
            &found,
            [
                "nfet_01v8_lvt",
                &format!("W={}", segment.0),
                &format!("L={}", segment.1),
                &drain,
                "G",
                "VSS",
                "VSS",
            ],
        );
        assert_eq!(segments, 1 << bit, "group {bit}");
        let partners = count(
            &found,
            [
                "pfet_01v8",
                &format!("W={}", w(trim.partner_segment.width)),
                &format!("L={}", w(trim.partner_segment.length)),
                &format!("PD{bit}"),
                "PB",
                "VDD",
                "VDD",
            ],
        );
        assert_eq!(partners, 1 << bit, "partner {bit}");
    }
    // N4A is three times N1's fingers beside the trim
    let stage = Stage::trimmed();
    assert_eq!(
        count(
            &found,
            [
                "nfet_01v8_lvt",
                &format!("W={}", w(stage.n1.width)),
                &format!("L={}", w(stage.n1.length)),
                "D4",
                "G",
                "VSS",
                "VSS"
            ]
        ),
        3 * stage.n1.count
    );
}

#[test]
fn trim_refuses_other_code_widths_and_wide_segments() {
    let parameter = |stage: Stage| match stage.build() {
        Err(Error::Parameter { name, .. }) => name,
        other => panic!(
            "expected a parameter error, got {:?}",
            other.map(|c| c.name)
        ),
    };
    let mut five_bits = Stage::trimmed();
    five_bits.trim.as_mut().unwrap().bits = 5;
    assert_eq!(parameter(five_bits), "bits");
    let finger = Stage::trimmed().n1.width;
    let mut wide = Stage::trimmed();
    wide.trim.as_mut().unwrap().segment.width = finger + 5;
    assert_eq!(parameter(wide), "segment");
    let mut as_wide = Stage::trimmed();
    as_wide.trim.as_mut().unwrap().segment.width = finger;
    assert!(
        as_wide.build().is_ok(),
        "a segment as wide as N4A's finger is drawn"
    );
}

#[test]
fn trim_alone_has_its_ports_and_every_part_of_stage_5s_trim() {
    use mirrorkit::preamp::trim::Trim;
    let alone = spice::netlist(&Trim::chosen().build(10_000).unwrap()).unwrap();
    assert!(alone.contains("\n.subckt preamp_trim G Y VCAS PB GAIN0 GAIN1 GAIN2 GAIN3 VDD VSS\n"));
    let stage5 = spice::netlist(&Stage::trimmed().build().unwrap()).unwrap();
    let trim_lines = |text: &str| -> Vec<String> {
        let mut lines: Vec<String> = text
            .lines()
            .filter(|l| l.starts_with("XT"))
            .map(|l| l.to_string())
            .collect();
        lines.sort();
        lines
    };
    assert!(!trim_lines(&alone).is_empty());
    assert_eq!(trim_lines(&alone), trim_lines(&stage5));
}
