// ============================================================================
// preamp_strip.rs        Refusals of the strip router
// ============================================================================

use mirrorkit::geometry::{Point, Rect};
use mirrorkit::preamp::floor::{Columns, Floor};
use mirrorkit::sky130::Layer;
use mirrorkit::{Cell, Error};

/// A part with a horizontal metal 2 strap for each (net, y)
fn straps(name: &str, pins: &[(&str, i64)]) -> Cell {
    let nets: Vec<&str> = pins.iter().map(|(n, _)| *n).collect();
    let mut cell = Cell::new(name, &nets);
    for (net, y) in pins {
        let rect = Rect::new(0, *y, 4_000, y + 400);
        cell.rect(Layer::Met2, rect).unwrap();
        cell.label(net, Layer::Met2, Point::new(2_000, y + 200))
            .unwrap();
    }
    cell
}

/// A row of parts whose rails drop onto a VSS bus
fn row(cell: Cell) -> Floor {
    Floor::new(cell, Columns::LANDING).row("VSS")
}

fn says(result: mirrorkit::Result<impl std::fmt::Debug>, text: &str) {
    match result {
        Err(Error::Parameter { reason, .. }) => assert!(reason.contains(text), "{reason}"),
        other => panic!("expected a refusal naming '{text}', got {other:?}"),
    }
}

#[test]
fn landings_of_two_nets_too_close_are_refused() {
    let mut strip = row(Cell::new("t", &["A", "B"]));
    says(
        strip.add(straps("p", &[("A", 0), ("B", 520)]), "P_", &[]),
        "lands too near",
    );
    let mut strip = row(Cell::new("t", &["A", "B"]));
    assert!(strip
        .add(straps("p", &[("A", 0), ("B", 530)]), "P_", &[])
        .is_ok());
}

#[test]
fn a_column_pin_in_a_stack_is_refused() {
    let mut column = Cell::new("c", &["A"]);
    column
        .rect(Layer::Met1, Rect::new(0, 0, 260, 5_000))
        .unwrap();
    column
        .label("A", Layer::Met1, Point::new(130, 2_500))
        .unwrap();
    let mut strip = row(Cell::new("t", &["A", "B"]));
    says(
        strip.add_stack(vec![
            (column, "C_", &[]),
            (straps("p", &[("B", 0)]), "P_", &[]),
        ]),
        "must stand alone",
    );
}

#[test]
fn an_inner_net_in_two_gutters_needs_a_track() {
    let mut strip = row(Cell::new("t", &["A"]));
    strip
        .add(straps("p", &[("A", 0), ("N", 1_000)]), "P_", &[])
        .unwrap();
    strip
        .add(straps("q", &[("A", 0), ("N", 1_000)]), "Q_", &[])
        .unwrap();
    says(strip.finish(&["A"]), "stands in two columns");

    let mut strip = row(Cell::new("t", &["A"]));
    strip
        .add(straps("p", &[("A", 0), ("N", 1_000)]), "P_", &[])
        .unwrap();
    strip.add(straps("q", &[("A", 0)]), "Q_", &[]).unwrap();
    assert!(strip.finish(&["A"]).is_ok(), "N stays in one gutter");
}
