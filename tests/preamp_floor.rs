// ============================================================================
// preamp_floor.rs        Refusals of the floor router
// ============================================================================

use mirrorkit::geometry::{Orientation, Point, Rect};
use mirrorkit::preamp::floor::{Columns, Floor, COLUMN_PITCH};
use mirrorkit::sky130::Layer;
use mirrorkit::{Cell, Error};

/// A part with a vertical metal 2 strap for each (net, x)
fn straps(name: &str, pins: &[(&str, i64)]) -> Cell {
    let nets: Vec<&str> = pins.iter().map(|(n, _)| *n).collect();
    let mut cell = Cell::new(name, &nets);
    for (net, x) in pins {
        let rect = Rect::new(*x, 0, x + 400, 4_000);
        cell.rect(Layer::Met2, rect).unwrap();
        cell.label(net, Layer::Met2, Point::new(x + 200, 2_000))
            .unwrap();
    }
    cell
}

/// A floor whose pins are reached by columns over the parts
fn free(cell: Cell) -> Floor {
    Floor::new(cell, Columns::NARROW).columns_over_parts()
}

fn says(result: mirrorkit::Result<impl std::fmt::Debug>, text: &str) {
    match result {
        Err(Error::Parameter { reason, .. }) => assert!(reason.contains(text), "{reason}"),
        other => panic!("expected a refusal naming '{text}', got {other:?}"),
    }
}

#[test]
fn columns_of_two_nets_too_close_are_refused() {
    let near = COLUMN_PITCH - 5;
    let mut floor = free(Cell::new("t", &["A", "B"]));
    floor
        .place(
            straps("p", &[("A", 0), ("B", near)]),
            Orientation::R0,
            (0, 0),
            "P_",
            &[],
        )
        .unwrap();
    says(floor.finish(&["A", "B"]), "too near");

    let mut floor = free(Cell::new("t", &["A", "B"]));
    floor
        .place(
            straps("p", &[("A", 0), ("B", COLUMN_PITCH)]),
            Orientation::R0,
            (0, 0),
            "P_",
            &[],
        )
        .unwrap();
    assert!(floor.finish(&["A", "B"]).is_ok());
}

#[test]
fn overlapping_parts_are_refused() {
    let mut floor = free(Cell::new("t", &["A"]));
    floor
        .place(straps("p", &[("A", 0)]), Orientation::R0, (0, 0), "P_", &[])
        .unwrap();
    says(
        floor.place(
            straps("q", &[("A", 0)]),
            Orientation::R0,
            (200, 1_000),
            "Q_",
            &[],
        ),
        "overlaps",
    );
}

#[test]
fn an_inner_net_in_two_columns_needs_a_track() {
    let mut floor = free(Cell::new("t", &["A"]));
    floor
        .place(
            straps("p", &[("A", 0), ("N", 2_000)]),
            Orientation::R0,
            (0, 0),
            "P_",
            &[],
        )
        .unwrap();
    floor
        .place(
            straps("q", &[("N", 0)]),
            Orientation::R0,
            (5_000, 0),
            "Q_",
            &[],
        )
        .unwrap();
    says(floor.finish(&["A"]), "has no track");
}

#[test]
fn a_turned_part_keeps_its_pins() {
    // a horizontal strap turned a quarter stands at its own x, reached by one column
    let mut part = Cell::new("h", &["A"]);
    part.rect(Layer::Met2, Rect::new(0, 0, 4_000, 400)).unwrap();
    part.label("A", Layer::Met2, Point::new(2_000, 200))
        .unwrap();
    let mut floor = free(Cell::new("t", &["A"]));
    let placed = floor
        .place(part, Orientation::R90, (1_000, 0), "H_", &[])
        .unwrap();
    assert_eq!(placed.bbox, Rect::new(1_000, 0, 1_400, 4_000));
    let cell = floor.finish(&["A"]).unwrap();
    let strap = cell
        .shapes
        .iter()
        .find(|s| s.layer == Layer::Met2 && s.rect.height() == 4_000)
        .map(|s| s.rect)
        .unwrap();
    assert_eq!(strap.width(), 400);
    assert!(cell
        .shapes
        .iter()
        .any(|s| s.layer == Layer::Via2 && s.rect.centre().x == strap.centre().x));
}

/// A horizontal metal 2 strap of `net`, 4 um long, centred at height `y`
fn strap_at(name: &str, net: &str, y: i64) -> Cell {
    let mut cell = Cell::new(name, &[net]);
    cell.rect(Layer::Met2, Rect::new(0, y - 200, 4_000, y + 200))
        .unwrap();
    cell.label(net, Layer::Met2, Point::new(2_000, y)).unwrap();
    cell
}

#[test]
fn tracks_over_the_parts_reach_pins_above_and_below() {
    let mut floor = free(Cell::new("t", &["A"])).channel(5_000);
    floor
        .place(
            strap_at("low", "A", 200),
            Orientation::R0,
            (0, 0),
            "L_",
            &[],
        )
        .unwrap();
    floor
        .place(
            strap_at("high", "A", 200),
            Orientation::R0,
            (0, 9_000),
            "H_",
            &[],
        )
        .unwrap();
    let cell = floor.finish(&["A"]).unwrap();

    // the track lies between the parts, and one column joins both straps through it
    let track = cell
        .shapes
        .iter()
        .find(|s| s.layer == Layer::Met2 && s.rect.y0 == 5_000)
        .map(|s| s.rect)
        .unwrap();
    assert!(track.y1 < 9_000);
    assert!(cell
        .shapes
        .iter()
        .any(|s| s.layer == Layer::Met3 && s.rect.y0 <= 200 && s.rect.y1 >= 9_200));
}

#[test]
fn a_pin_under_the_tracks_is_refused() {
    // a metal 1 pad, whose only landing is its middle
    let mut pad = Cell::new("p", &["A"]);
    pad.rect(Layer::Met1, Rect::new(0, 0, 400, 400)).unwrap();
    pad.label("A", Layer::Met1, Point::new(200, 200)).unwrap();
    let mut floor = free(Cell::new("t", &["A"])).channel(5_000);
    floor
        .place(pad, Orientation::R0, (0, 5_200), "P_", &[])
        .unwrap();
    says(floor.finish(&["A"]), "lands only under the tracks");
}

#[test]
fn metal_2_of_a_part_under_the_tracks_is_refused() {
    // a part that lands below the band but runs a strap through it
    let mut part = strap_at("p", "A", 200);
    part.rect(Layer::Met2, Rect::new(0, 5_200, 4_000, 5_600))
        .unwrap();
    let mut floor = free(Cell::new("t", &["A"])).channel(5_000);
    floor
        .place(part, Orientation::R0, (0, 0), "P_", &[])
        .unwrap();
    says(floor.finish(&["A"]), "lies under the tracks");
}

#[test]
fn a_fed_port_is_labelled_at_its_column_nearest_the_feed() {
    let mut floor = free(Cell::new("t", &["A"])).feed("A", 0);
    floor
        .place(
            straps("p", &[("A", 0), ("A", 10_000)]),
            Orientation::R0,
            (0, 0),
            "P_",
            &[],
        )
        .unwrap();
    let cell = floor.finish(&["A"]).unwrap();
    let label = cell.labels.iter().find(|l| l.net == "A").unwrap();
    assert_eq!(label.at.x, 200);
}

#[test]
fn parts_apart_keep_their_own_column() {
    // two rails on one net over each other; the lower part keeps a column of its own
    let rail = |name: &str| strap_at(name, "A", 200);
    let mut floor = free(Cell::new("t", &["A"])).own_columns(&["low"]);
    floor
        .place(rail("low"), Orientation::R0, (0, 0), "L_", &[])
        .unwrap();
    floor
        .place(rail("high"), Orientation::R0, (0, 2_000), "H_", &[])
        .unwrap();
    let cell = floor.finish(&["A"]).unwrap();
    let columns = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Met3 && s.rect.height() > s.rect.width())
        .count();
    assert_eq!(columns, 2);
}

#[test]
fn a_net_map_of_an_inner_net_is_refused() {
    let mut floor = free(Cell::new("t", &["A"]));
    says(
        floor.place(
            straps("p", &[("A", 0)]),
            Orientation::R0,
            (0, 0),
            "P_",
            &[("INNER", "A")],
        ),
        "INNER is not a port of p",
    );
    assert!(floor
        .place(
            straps("q", &[("B", 0)]),
            Orientation::R0,
            (0, 0),
            "Q_",
            &[("B", "A")],
        )
        .is_ok());
}
