// ============================================================================
// array_ring.rs          Unit arrays and guard rings: parameters and views
// ============================================================================

use mirrorkit::geometry::Rect;
use mirrorkit::primitives::array::{self, UnitArray};
use mirrorkit::primitives::mirror;
use mirrorkit::primitives::ring::{self, GuardRing, RingKind, CLEARANCE, MIN_WIDTH};
use mirrorkit::sky130::{Device, Layer};
use mirrorkit::{Cell, Error};

fn parameter_error(result: Result<Cell, Error>, says: &str) {
    match result {
        Err(error) => assert!(
            error.to_string().contains(says),
            "'{error}' does not say {says}"
        ),
        Ok(cell) => panic!("{} was built", cell.name),
    }
}

fn small(name: &str) -> UnitArray {
    UnitArray::new(name, Device::Nfet01v8)
        .unit(2000, 1000)
        .size(2, 2)
}

// ----------------------------------------------------------------------------
// Unit array
// ----------------------------------------------------------------------------

#[test]
fn array_map_that_names_a_unit_twice_is_refused() {
    let twice = small("twice")
        .assign("A", &[(0, 0), (1, 1)])
        .assign("B", &[(0, 1), (1, 0), (1, 1)]);
    parameter_error(twice.build(), "unit (1, 1) is named twice, for A and B");
    let same_net = small("same_net").assign("A", &[(0, 0), (0, 1), (1, 0), (1, 1), (0, 0)]);
    parameter_error(same_net.build(), "unit (0, 0) is named twice");
}

#[test]
fn array_map_with_a_unit_left_out_or_outside_is_refused() {
    let missing = small("missing").assign("A", &[(0, 0), (0, 1), (1, 0)]);
    parameter_error(missing.build(), "unit (1, 1) has no net");
    let outside = small("outside").assign("A", &[(0, 0), (0, 1), (1, 0), (1, 1), (2, 0)]);
    parameter_error(outside.build(), "outside the 2 x 2 array");
}

#[test]
fn array_nets_may_not_take_the_gate_or_supply_name() {
    let gate = small("gate").assign("G", &[(0, 0), (0, 1), (1, 0), (1, 1)]);
    parameter_error(gate.build(), "cannot be a drain net");
    let supply = small("supply").assign("VSS", &[(0, 0), (0, 1), (1, 0), (1, 1)]);
    parameter_error(supply.build(), "cannot be a drain net");
}

#[test]
fn array_of_no_rows_or_too_many_columns_is_refused() {
    let empty = UnitArray::new("empty", Device::Nfet01v8).size(0, 4);
    parameter_error(empty.build(), "at least one row");

    // 31 columns and 2 dummies make 66 fingers, over 64; 30 make 64
    let wide = |columns: usize| {
        let units: Vec<(usize, usize)> = (0..columns).map(|c| (0, c)).collect();
        UnitArray::new("wide", Device::Nfet01v8)
            .unit(1000, 150)
            .size(1, columns)
            .assign("A", &units)
    };
    parameter_error(wide(31).build(), "overflow");
    assert!(wide(30).build().is_ok());
}

#[test]
fn array_unit_under_the_kit_minimum_is_refused() {
    // two fingers of 0.415 um, against two of 0.42 um
    let narrow = |width: i64| {
        UnitArray::new("narrow", Device::Pfet01v8)
            .unit(width, 1000)
            .size(1, 1)
            .assign("A", &[(0, 0)])
    };
    parameter_error(narrow(830).build(), "parameter w");
    assert!(narrow(840).build().is_ok());
}

#[test]
fn array_n_4x4_has_sixteen_units_in_a_ring_of_twenty_dummies() {
    let cell = array::cells()[0].build().unwrap();
    assert_eq!(cell.ports, ["G", "U", "B0", "B1", "B2", "B3", "VSS"]);
    let units = |net: &str| {
        cell.devices
            .iter()
            .filter(|d| d.gate == "G" && d.drain == net)
            .count()
            / array::UNIT_FINGERS
    };
    assert_eq!(
        [
            units("U"),
            units("B0"),
            units("B1"),
            units("B2"),
            units("B3")
        ],
        [1, 1, 2, 4, 8]
    );
    let dummies = cell.devices.iter().filter(|d| d.gate == "VSS").count();
    assert_eq!(dummies, 20 * array::UNIT_FINGERS);
    assert!(cell
        .devices
        .iter()
        .all(|d| d.width == 1000 && d.length == 1000));
}

#[test]
fn array_binary_groups_are_centred() {
    // B3, B2 and B1 share the array's centre; U and B0 sit point-symmetric about it
    let array = &array::cells()[0];
    let map = array.map().unwrap();
    let centroid = |net: &str| {
        let units: Vec<(f64, f64)> = map
            .iter()
            .enumerate()
            .flat_map(|(r, row)| {
                row.iter()
                    .enumerate()
                    .filter(move |(_, n)| n.as_deref() == Some(net))
                    .map(move |(c, _)| (r as f64, c as f64))
            })
            .collect();
        let count = units.len() as f64;
        (
            units.iter().map(|u| u.0).sum::<f64>() / count,
            units.iter().map(|u| u.1).sum::<f64>() / count,
        )
    };
    for net in ["B3", "B2", "B1"] {
        assert_eq!(centroid(net), (1.5, 1.5), "{net}");
    }
    let (u, b0) = (centroid("U"), centroid("B0"));
    assert_eq!((u.0 + b0.0, u.1 + b0.1), (3.0, 3.0));
}

// ----------------------------------------------------------------------------
// Guard ring
// ----------------------------------------------------------------------------

fn mirror_n() -> Cell {
    mirror::cells()[0].build().unwrap()
}

#[test]
fn ring_too_small_for_its_content_is_refused() {
    let content = mirror_n();
    let bbox = content.bbox().unwrap();
    let tight = bbox.expand(CLEARANCE - 5);
    parameter_error(
        GuardRing::new("tight", RingKind::PTap)
            .inner(tight)
            .around(content.clone(), "VSS"),
        "too small for the content",
    );
    let enough = bbox.expand(CLEARANCE);
    assert!(GuardRing::new("enough", RingKind::PTap)
        .inner(enough)
        .around(content, "VSS")
        .is_ok());
}

#[test]
fn ring_narrower_than_a_contact_is_refused() {
    let inner = Rect::new(0, 0, 5000, 5000);
    parameter_error(
        GuardRing::new("thin", RingKind::PTap)
            .inner(inner)
            .width(MIN_WIDTH - 5)
            .build(),
        "licon.7",
    );
    assert!(GuardRing::new("thin", RingKind::PTap)
        .inner(inner)
        .width(MIN_WIDTH)
        .build()
        .is_ok());
    // one grid step wider leaves an odd number of steps beside the metal strip
    assert!(GuardRing::new("wider", RingKind::NTap)
        .inner(inner)
        .width(MIN_WIDTH + 5)
        .build()
        .is_ok());
    parameter_error(
        GuardRing::new("off", RingKind::PTap)
            .inner(inner)
            .width(MIN_WIDTH + 2)
            .build(),
        "grid",
    );
}

#[test]
fn ring_must_tie_to_a_port_on_metal_1() {
    parameter_error(
        GuardRing::new("no_port", RingKind::PTap).around(mirror_n(), "VDD"),
        "not a port on metal 1",
    );
    parameter_error(
        GuardRing::new("on_met2", RingKind::PTap).around(mirror_n(), "IN"),
        "not a port on metal 1",
    );
}

/// Groups the cell's shapes of one layer into pieces that touch
fn pieces(cell: &Cell, layer: Layer) -> Vec<Vec<Rect>> {
    let mut left: Vec<Rect> = cell
        .flat_shapes()
        .into_iter()
        .filter(|s| s.layer == layer)
        .map(|s| s.rect)
        .collect();
    let mut groups = Vec::new();
    while let Some(seed) = left.pop() {
        let mut group = vec![seed];
        let mut grown = true;
        while grown {
            grown = false;
            let (joined, rest): (Vec<Rect>, Vec<Rect>) = left
                .iter()
                .partition(|r| group.iter().any(|g| g.touches(r)));
            if !joined.is_empty() {
                grown = true;
                group.extend(joined);
                left = rest;
            }
        }
        groups.push(group);
    }
    groups
}

#[test]
fn ring_alone_is_one_closed_loop_of_tap_li_and_metal_1() {
    // Stands in for LVS of a ring alone, which signoff cannot judge with no device
    for cell in ring::cells()
        .unwrap()
        .iter()
        .filter(|c| c.name.starts_with("ring_"))
    {
        let port = &cell.ports[0];
        for layer in [Layer::Tap, Layer::Li, Layer::Met1] {
            let groups = pieces(cell, layer);
            assert_eq!(groups.len(), 1, "{} {layer:?}", cell.name);
            let bounds = Rect::bounding(groups[0].iter()).unwrap();
            let centre = bounds.centre();
            assert!(
                !groups[0].iter().any(|r| r.contains_point(centre)),
                "{} {layer:?} is not a ring",
                cell.name
            );
        }
        let label = cell.labels.iter().find(|l| &l.net == port).unwrap();
        assert!(cell
            .shapes
            .iter()
            .any(|s| s.layer == Layer::Met1 && s.rect.contains_point(label.at)));
        let cuts = |layer| cell.shapes.iter().filter(|s| s.layer == layer).count();
        assert!(cuts(Layer::Licon) >= 4 * 10, "{}", cell.name);
        assert!(cuts(Layer::Mcon) >= 4 * 10, "{}", cell.name);
        let well = cell.shapes.iter().any(|s| s.layer == Layer::Nwell);
        assert_eq!(well, port == "VDD", "{}", cell.name);
    }
}

#[test]
fn ringed_mirror_keeps_its_devices_and_ports() {
    let plain = mirror_n();
    let ringed = ring::cells()
        .unwrap()
        .into_iter()
        .find(|c| c.name == "mirror_n_1to3_ring")
        .unwrap();
    assert_eq!(ringed.ports, plain.ports);
    assert_eq!(ringed.devices, plain.devices);
    let bbox = ringed.boundary.unwrap();
    let inner = plain.boundary.unwrap();
    assert!(bbox.width() >= inner.width() + 2 * (CLEARANCE + MIN_WIDTH));
}

#[test]
fn spare_places_are_dummies_named_once() {
    let base = || {
        UnitArray::new("spare", Device::Nfet01v8)
            .unit(2000, 1000)
            .size(1, 2)
            .assign("A", &[(0, 0)])
    };
    let cell = base().spare(&[(0, 1)]).build().unwrap();
    let active = cell.devices.iter().filter(|d| d.gate == "G").count();
    assert_eq!(active, 2, "one unit of two fingers");
    assert!(cell
        .devices
        .iter()
        .filter(|d| d.gate != "G")
        .all(|d| d.drain == "VSS" || d.source == "VSS"));
    parameter_error(base().spare(&[(0, 0)]).build(), "named twice");
    parameter_error(base().spare(&[(0, 2)]).build(), "outside the 1 x 2 array");
    parameter_error(base().build(), "unit (0, 1) has no net");
}
