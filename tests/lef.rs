// ============================================================================
// lef.rs                 LEF abstracts of every cell, read back
// ============================================================================

use lef21::{LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacroClass, LefShape};
use lef21::{LefPinDirection, LefPinUse};
use mirrorkit::cell::Label;
use mirrorkit::geometry::{Point, Rect};
use mirrorkit::primitives::project_cells;
use mirrorkit::sky130::Layer;
use mirrorkit::write::{lef, write_all};
use mirrorkit::{Cell, Error};
use std::path::PathBuf;

// ----------------------------------------------------------------------------
// Helpers
// ----------------------------------------------------------------------------

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("mirrorkit-lef-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    dir
}

/// Writes the text to a scratch file, since lef21 reads LEF only from a file
fn read_back(name: &str, text: &str) -> LefLibrary {
    let dir = scratch(name);
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{name}.lef"));
    std::fs::write(&path, text).unwrap();
    let library = LefLibrary::open(&path)
        .unwrap_or_else(|e| panic!("lef21 does not read {name}.lef back: {e:?}"));
    std::fs::remove_dir_all(&dir).unwrap();
    library
}

fn nm(value: &LefDecimal) -> i64 {
    let scale = value.scale();
    assert!(scale <= 3, "{value} has more than three decimals");
    i64::try_from(value.mantissa() * 10i128.pow(3 - scale)).unwrap()
}

fn layer_name(layer: Layer) -> Option<&'static str> {
    match layer {
        Layer::Li => Some("li1"),
        Layer::Met1 => Some("met1"),
        Layer::Met2 => Some("met2"),
        Layer::Met3 => Some("met3"),
        _ => None,
    }
}

/// Every RECT of the blocks as (layer name, rectangle in nm)
fn rects(layers: &[LefLayerGeometries]) -> Vec<(String, Rect)> {
    let mut rects = Vec::new();
    for layer in layers {
        for geometry in &layer.geometries {
            match geometry {
                LefGeometry::Shape(LefShape::Rect(a, b)) => rects.push((
                    layer.layer_name.clone(),
                    Rect::new(nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y)),
                )),
                other => panic!("unexpected geometry {other:?}"),
            }
        }
    }
    rects
}

fn metal(cell: &Cell) -> Vec<(&'static str, Rect)> {
    cell.flat_shapes()
        .into_iter()
        .filter_map(|s| layer_name(s.layer).map(|name| (name, s.rect)))
        .collect()
}

/// Numbers of the geometry statements must be plain decimals with at most three places
fn assert_numbers_plain(name: &str, text: &str) {
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !matches!(
            words.first(),
            Some(&"RECT") | Some(&"SIZE") | Some(&"ORIGIN") | Some(&"FOREIGN")
        ) {
            continue;
        }
        for word in &words[1..] {
            if matches!(*word, "BY" | ";") || *word == name {
                continue;
            }
            let (whole, fraction) = word.split_once('.').unwrap_or((word, ""));
            let whole = whole.strip_prefix('-').unwrap_or(whole);
            assert!(
                !whole.is_empty()
                    && whole.chars().all(|c| c.is_ascii_digit())
                    && fraction.len() <= 3
                    && fraction.chars().all(|c| c.is_ascii_digit()),
                "{name}: '{word}' in '{line}'"
            );
        }
    }
}

fn hand_cell(ports: &[&str]) -> Cell {
    let mut cell = Cell::new("lef_hand", ports);
    cell.rect(Layer::Met1, Rect::new(200, 300, 1200, 800))
        .unwrap();
    cell.rect(Layer::Met1, Rect::new(1700, 500, 1900, 1500))
        .unwrap();
    cell
}

// ----------------------------------------------------------------------------
// Project cells
// ----------------------------------------------------------------------------

#[test]
fn every_cell_lef_reads_back_with_size_pins_and_obs() {
    let cells = project_cells().expect("project cells build");
    assert!(!cells.is_empty());
    for cell in &cells {
        let text = lef::text(cell).unwrap_or_else(|e| panic!("{}: {e}", cell.name));
        assert_numbers_plain(&cell.name, &text);
        let library = read_back(&cell.name, &text);

        assert_eq!(library.macros.len(), 1, "{}", cell.name);
        let lef_macro = &library.macros[0];
        assert_eq!(lef_macro.name, cell.name);
        assert_eq!(lef_macro.class, Some(LefMacroClass::Block { tp: None }));

        let boundary = cell.boundary.expect("cell has a boundary");
        assert_eq!((boundary.x0, boundary.y0), (0, 0), "{}", cell.name);
        let (width, height) = lef_macro.size.as_ref().expect("SIZE");
        assert_eq!(
            (nm(width), nm(height)),
            (boundary.width(), boundary.height()),
            "{}",
            cell.name
        );
        let origin = lef_macro.origin.as_ref().expect("ORIGIN");
        assert_eq!((nm(&origin.x), nm(&origin.y)), (0, 0));

        let drawn = metal(cell);
        let names: Vec<&str> = lef_macro.pins.iter().map(|p| p.name.as_str()).collect();
        let ports: Vec<&str> = cell.ports.iter().map(String::as_str).collect();
        assert_eq!(names, ports, "{}", cell.name);

        // Pins
        let mut pin_rects = Vec::new();
        for pin in &lef_macro.pins {
            assert_eq!(pin.direction, Some(LefPinDirection::Inout));
            let expected = match pin.name.as_str() {
                "VDD" => LefPinUse::Power,
                "VSS" => LefPinUse::Ground,
                _ => LefPinUse::Signal,
            };
            assert_eq!(pin.use_, Some(expected), "{} {}", cell.name, pin.name);

            let layers: Vec<LefLayerGeometries> =
                pin.ports.iter().flat_map(|p| p.layers.clone()).collect();
            let rects = rects(&layers);
            assert!(
                rects.iter().any(|(l, _)| l == "met1" || l == "met2"),
                "{} {}: no met1 or met2 rectangle",
                cell.name,
                pin.name
            );
            for (layer, rect) in &rects {
                assert!(
                    drawn.iter().any(|(l, r)| l == layer && r.contains(rect)),
                    "{} {}: {layer} {rect:?} is not drawn",
                    cell.name,
                    pin.name
                );
            }
            pin_rects.extend(rects);
        }

        // Obstructions
        let obs_rects = rects(&lef_macro.obs);
        for (layer, rect) in &obs_rects {
            for (pin_layer, pin_rect) in &pin_rects {
                assert!(
                    !(layer == pin_layer && rect.overlaps(pin_rect)),
                    "{}: OBS {layer} {rect:?} overlaps a pin",
                    cell.name
                );
            }
        }

        // Coverage
        for (layer, rect) in &drawn {
            assert!(
                pin_rects
                    .iter()
                    .chain(&obs_rects)
                    .any(|(l, r)| l == layer && r.contains(rect)),
                "{}: {layer} {rect:?} is in neither a PIN nor OBS",
                cell.name
            );
        }
    }
}

#[test]
fn same_cell_gives_same_lef() {
    let first = project_cells().unwrap();
    let second = project_cells().unwrap();
    for (a, b) in first.iter().zip(&second) {
        assert_eq!(lef::text(a).unwrap(), lef::text(b).unwrap(), "{}", a.name);
    }
}

#[test]
fn write_all_writes_lef_of_every_cell() {
    let cells = project_cells().unwrap();
    let out = scratch("write_all").join("build");
    let written = write_all(&cells, &out).unwrap();
    for cell in &cells {
        let path = out.join("lef").join(format!("{}.lef", cell.name));
        assert!(written.contains(&path), "{} not listed", path.display());
        let text = std::fs::read_to_string(&path).unwrap();
        assert_eq!(text, lef::text(cell).unwrap());
    }
    std::fs::remove_dir_all(out.parent().unwrap()).unwrap();
}

#[test]
fn write_all_writes_nothing_when_a_lef_fails() {
    let mut cells = project_cells().unwrap();
    let mut open = hand_cell(&["A"]);
    open.label("A", Layer::Met1, Point::new(700, 550)).unwrap();
    cells.push(open);
    let out = scratch("write_all_fails").join("build");
    assert!(write_all(&cells, &out).is_err());
    assert!(!out.exists());
}

// ----------------------------------------------------------------------------
// Hand-built cell
// ----------------------------------------------------------------------------

#[test]
fn hand_built_cell_has_worked_numbers() {
    let mut cell = hand_cell(&["A"]);
    cell.label("A", Layer::Met1, Point::new(700, 550)).unwrap();
    cell.close_boundary().unwrap();

    // The boundary is moved to the origin: 1.7 um wide, 1.2 um high.
    let text = lef::text(&cell).unwrap();
    let lines: Vec<&str> = text.lines().map(str::trim).collect();
    let at = |line: &str| {
        lines
            .iter()
            .position(|l| *l == line)
            .unwrap_or_else(|| panic!("'{line}' missing from\n{text}"))
    };
    assert_eq!(lines.iter().filter(|l| l.starts_with("MACRO ")).count(), 1);
    at("MACRO lef_hand");
    at("SIZE 1.700 BY 1.200 ;");
    at("ORIGIN 0.000 0.000 ;");
    at("DATABASE MICRONS 1000 ;");
    let pin = at("PIN A");
    let pin_rect = at("RECT 0.000 0.000 1.000 0.500 ;");
    let pin_end = at("END A");
    let obs = at("OBS");
    let obs_rect = at("RECT 1.500 0.200 1.700 1.200 ;");
    assert!(pin < pin_rect && pin_rect < pin_end && pin_end < obs && obs < obs_rect);
    assert_eq!(lines.iter().filter(|l| l.starts_with("RECT")).count(), 2);
    at("USE SIGNAL ;");

    let library = read_back("lef_hand", &text);
    let lef_macro = &library.macros[0];
    let pin = rects(&lef_macro.pins[0].ports[0].layers);
    assert_eq!(pin, vec![("met1".to_string(), Rect::new(0, 0, 1000, 500))]);
    let obs = rects(&lef_macro.obs);
    assert_eq!(
        obs,
        vec![("met1".to_string(), Rect::new(1500, 200, 1700, 1200))]
    );
}

#[test]
fn abutting_shape_joins_the_pin() {
    let mut cell = hand_cell(&["A"]);
    cell.rect(Layer::Met1, Rect::new(1200, 500, 1700, 640))
        .unwrap();
    cell.label("A", Layer::Met1, Point::new(700, 550)).unwrap();
    cell.close_boundary().unwrap();
    let library = read_back("lef_abut", &lef::text(&cell).unwrap());
    let lef_macro = &library.macros[0];
    assert_eq!(rects(&lef_macro.pins[0].ports[0].layers).len(), 3);
    assert!(lef_macro.obs.is_empty());
}

// ----------------------------------------------------------------------------
// Refused cells
// ----------------------------------------------------------------------------

fn refused(cell: &Cell, says: &str) {
    match lef::library(cell) {
        Err(error @ Error::Parameter { .. }) => {
            assert!(error.to_string().contains(says), "'{error}' lacks '{says}'");
            assert!(lef::text(cell).is_err());
        }
        other => panic!("expected a parameter error naming {says}, got {other:?}"),
    }
}

#[test]
fn cell_without_boundary_is_refused() {
    let mut cell = hand_cell(&["A"]);
    cell.label("A", Layer::Met1, Point::new(700, 550)).unwrap();
    refused(&cell, "no boundary");
}

#[test]
fn boundary_off_the_origin_is_refused() {
    let mut cell = hand_cell(&["A"]);
    cell.label("A", Layer::Met1, Point::new(700, 550)).unwrap();
    cell.boundary = Some(Rect::new(200, 300, 1900, 1500));
    refused(&cell, "not at the origin");
}

#[test]
fn port_without_label_is_refused() {
    let mut cell = hand_cell(&["A", "B"]);
    cell.label("A", Layer::Met1, Point::new(700, 550)).unwrap();
    cell.close_boundary().unwrap();
    refused(&cell, "B of lef_hand has no label");
}

#[test]
fn label_off_its_metal_is_refused() {
    let mut cell = hand_cell(&["A"]);
    cell.close_boundary().unwrap();
    cell.labels.push(Label {
        net: "A".to_string(),
        layer: Layer::Met2,
        at: Point::new(500, 250),
    });
    refused(&cell, "label of A");
}

#[test]
fn two_ports_on_one_shape_are_refused() {
    let mut cell = hand_cell(&["A", "B"]);
    cell.label("A", Layer::Met1, Point::new(300, 400)).unwrap();
    cell.label("B", Layer::Met1, Point::new(1100, 700)).unwrap();
    cell.close_boundary().unwrap();
    refused(&cell, "shorted");
}

#[test]
fn two_ports_on_abutting_shapes_are_refused() {
    let mut cell = hand_cell(&["A", "B"]);
    cell.rect(Layer::Met1, Rect::new(1200, 500, 1700, 640))
        .unwrap();
    cell.label("A", Layer::Met1, Point::new(700, 550)).unwrap();
    cell.label("B", Layer::Met1, Point::new(1800, 1000))
        .unwrap();
    cell.close_boundary().unwrap();
    refused(&cell, "shorted");
}
