// ============================================================================
// views_cascode_pair.rs  SPICE and GDS of the cascode and pair cells
// ============================================================================

use gds21::{GdsElement, GdsLibrary};
use mirrorkit::primitives::{cascode, pair};
use mirrorkit::write::{gds, spice};

/// Each X line split into words
fn devices(text: &str) -> Vec<Vec<String>> {
    text.lines()
        .filter(|l| l.starts_with('X'))
        .map(|l| l.split_whitespace().map(String::from).collect())
        .collect()
}

fn count(devices: &[Vec<String>], drain: &str, gate: &str, source: &str) -> usize {
    devices
        .iter()
        .filter(|d| d[1] == drain && d[2] == gate && d[3] == source)
        .count()
}

fn labels(library: &GdsLibrary) -> Vec<String> {
    let mut names: Vec<String> = library.structs[0]
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) => Some(t.string.clone()),
            _ => None,
        })
        .collect();
    names.sort();
    names
}

#[test]
fn cascode_n_1to3_spice_stacks_a_cascode_on_every_mirror_finger() {
    let cell = cascode::cells()[0].build().unwrap();
    let text = spice::netlist(&cell).unwrap();
    assert!(text.contains(".subckt cascode_n_1to3 IN OUT CAS VSS\n"));
    let devices = devices(&text);

    // mirror row: 2 input and 6 output fingers, 2 dummies
    assert_eq!(count(&devices, "MID_IN", "IN", "VSS"), 2);
    assert_eq!(count(&devices, "MID_OUT", "IN", "VSS"), 6);
    assert_eq!(
        count(&devices, "MID_OUT", "VSS", "VSS"),
        2,
        "dummies at the ends"
    );

    // cascode row: the same split, gates on CAS
    assert_eq!(count(&devices, "IN", "CAS", "MID_IN"), 2);
    assert_eq!(count(&devices, "OUT", "CAS", "MID_OUT"), 6);
    assert_eq!(devices.len(), 18);
    for device in &devices {
        assert_eq!(device[4], "VSS", "body");
        assert_eq!(
            &device[5..],
            &["sky130_fd_pr__nfet_01v8", "W=1", "L=1", "nf=1"]
        );
    }
    assert!(!text.to_ascii_lowercase().contains(" m="));
}

#[test]
fn cascode_p_1to3_is_on_vdd_in_a_well() {
    let cell = cascode::cells()[1].build().unwrap();
    let text = spice::netlist(&cell).unwrap();
    assert!(text.contains(".subckt cascode_p_1to3 IN OUT CAS VDD\n"));
    assert_eq!(
        text.matches("sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1").count(),
        18
    );
    let library = GdsLibrary::from_bytes(gds::bytes(&cell).unwrap()).unwrap();
    assert_eq!(labels(&library), vec!["CAS", "IN", "OUT", "VDD"]);
}

#[test]
fn pair_n_spice_has_four_fingers_a_side_on_one_source() {
    let cell = pair::cells()[0].build().unwrap();
    let text = spice::netlist(&cell).unwrap();
    assert!(text.contains(".subckt pair_n DA DB GA GB S VSS\n"));
    let devices = devices(&text);
    assert_eq!(count(&devices, "DA", "GA", "S"), 4);
    assert_eq!(count(&devices, "DB", "GB", "S"), 4);
    assert_eq!(
        devices.iter().filter(|d| d[2] == "VSS").count(),
        2,
        "dummies"
    );
    assert_eq!(devices.len(), 10);
    assert_eq!(
        text.matches("sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1").count(),
        10
    );
}

#[test]
fn pair_p_gds_labels_every_port() {
    let cell = pair::cells()[1].build().unwrap();
    let library = GdsLibrary::from_bytes(gds::bytes(&cell).unwrap()).unwrap();
    assert_eq!(library.structs[0].name, "pair_p");
    assert_eq!(labels(&library), vec!["DA", "DB", "GA", "GB", "S", "VDD"]);
}

#[test]
fn pair_fingers_alternate_in_common_centroid() {
    // B A A B in units of two fingers, so that both centroids sit at the row's centre
    let pattern = mirrorkit::primitives::pattern::interdigitate(&[4, 4]).unwrap();
    assert_eq!(pattern.fingers, vec![1, 1, 0, 0, 0, 0, 1, 1]);
    assert!(pattern.centroid_offsets(2).iter().all(|o| o.abs() < 1e-9));
}
