// ============================================================================
// views.rs               SPICE and GDS of the mirror cells
// ============================================================================

use gds21::{GdsElement, GdsLibrary};
use mirrorkit::primitives::mirror;
use mirrorkit::write::{gds, spice};
use std::collections::BTreeSet;

fn cell(name: &str) -> mirrorkit::Cell {
    let mirror = mirror::cells()
        .into_iter()
        .find(|m| m.name == name)
        .expect("cell is listed");
    mirror.build().expect("cell builds")
}

#[test]
fn mirror_n_1to3_spice_has_devices_sizes_and_port_order() {
    let text = spice::netlist(&cell("mirror_n_1to3")).unwrap();
    let lines: Vec<&str> = text.lines().collect();
    let header: Vec<&&str> = lines.iter().filter(|l| l.starts_with(".subckt")).collect();
    assert_eq!(header, vec![&".subckt mirror_n_1to3 IN OUT VSS"]);

    let devices: Vec<Vec<&str>> = lines
        .iter()
        .filter(|l| l.starts_with('X'))
        .map(|l| l.split_whitespace().collect())
        .collect();
    assert_eq!(devices.len(), 10, "eight fingers and two dummies");
    for device in &devices {
        assert_eq!(device[5], "sky130_fd_pr__nfet_01v8");
        assert_eq!(&device[6..], &["W=1", "L=1", "nf=1"]);
        assert_eq!(device[4], "VSS", "body");
    }
    let active = |drain: &str| {
        devices
            .iter()
            .filter(|d| d[1] == drain && d[2] == "IN" && d[3] == "VSS")
            .count()
    };
    assert_eq!(active("IN"), 2);
    assert_eq!(active("OUT"), 6);
    let dummies = devices.iter().filter(|d| d[2] == "VSS").count();
    assert_eq!(dummies, 2);
    assert!(!text.to_ascii_lowercase().contains(" m="));
}

#[test]
fn mirror_p_1to3_spice_is_on_vdd() {
    let text = spice::netlist(&cell("mirror_p_1to3")).unwrap();
    assert!(text.contains(".subckt mirror_p_1to3 IN OUT VDD\n"));
    assert_eq!(
        text.matches("sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1").count(),
        10
    );
}

fn read_back(name: &str) -> GdsLibrary {
    let bytes = gds::bytes(&cell(name)).unwrap();
    GdsLibrary::from_bytes(bytes).expect("gds21 reads the GDS back")
}

fn layers_and_labels(
    library: &GdsLibrary,
    top: &str,
) -> (BTreeSet<(i16, i16)>, Vec<(String, (i16, i16), (i32, i32))>) {
    let structure = library
        .structs
        .iter()
        .find(|s| s.name == top)
        .expect("top structure");
    let mut layers = BTreeSet::new();
    let mut labels = Vec::new();
    for element in &structure.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                layers.insert((b.layer, b.datatype));
            }
            GdsElement::GdsTextElem(t) => {
                labels.push((t.string.clone(), (t.layer, t.texttype), (t.xy.x, t.xy.y)))
            }
            _ => {}
        }
    }
    (layers, labels)
}

/// True when a boundary of the layer holds the point
fn on_shape(library: &GdsLibrary, top: &str, layer: (i16, i16), at: (i32, i32)) -> bool {
    let structure = library.structs.iter().find(|s| s.name == top).unwrap();
    structure.elems.iter().any(|e| match e {
        GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == layer => {
            let xs: Vec<i32> = b.xy.iter().map(|p| p.x).collect();
            let ys: Vec<i32> = b.xy.iter().map(|p| p.y).collect();
            let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
            let (y0, y1) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
            x0 <= at.0 && at.0 <= x1 && y0 <= at.1 && at.1 <= y1
        }
        _ => false,
    })
}

#[test]
fn mirror_n_1to3_gds_reads_back() {
    let library = read_back("mirror_n_1to3");
    assert_eq!(library.structs.len(), 1);
    assert_eq!(library.structs[0].name, "mirror_n_1to3");
    assert!((library.units.db_unit() - 1e-9).abs() < 1e-15);

    let (layers, labels) = layers_and_labels(&library, "mirror_n_1to3");
    let expected = [
        (65, 20),
        (65, 44),
        (66, 20),
        (66, 44),
        (95, 20),
        (93, 44),
        (94, 20),
        (67, 20),
        (67, 44),
        (68, 20),
        (68, 44),
        (69, 20),
        (235, 4),
    ];
    for layer in expected {
        assert!(layers.contains(&layer), "layer {layer:?} missing");
    }
    assert!(
        !layers.contains(&(64, 20)),
        "an nfet mirror needs no n-well"
    );

    let mut names: Vec<&str> = labels.iter().map(|l| l.0.as_str()).collect();
    names.sort();
    assert_eq!(names, vec!["IN", "OUT", "VSS"]);
    for (name, layer, at) in &labels {
        let expected = if name == "VSS" { (68, 5) } else { (69, 5) };
        assert_eq!(*layer, expected, "{name}");
        let drawing = (layer.0, 20);
        assert!(
            on_shape(&library, "mirror_n_1to3", drawing, *at),
            "{name} is not on its metal"
        );
    }
}

#[test]
fn mirror_p_1to3_gds_has_well_and_vdd() {
    let library = read_back("mirror_p_1to3");
    let (layers, labels) = layers_and_labels(&library, "mirror_p_1to3");
    assert!(layers.contains(&(64, 20)));
    assert!(labels.iter().any(|l| l.0 == "VDD" && l.1 == (68, 5)));
}

#[test]
fn same_description_gives_same_bytes() {
    assert_eq!(
        gds::bytes(&cell("mirror_n_1to3")).unwrap(),
        gds::bytes(&cell("mirror_n_1to3")).unwrap()
    );
}
