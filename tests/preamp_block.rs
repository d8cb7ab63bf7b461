// ============================================================================
// preamp_block.rs        The strip: views, layout check and rail drops
// ============================================================================

use mirrorkit::check::check_layout;
use mirrorkit::geometry::{Point, Rect};
use mirrorkit::preamp::block::{self, Placement};
use mirrorkit::preamp::rails::{self, MET4_SHEET};
use mirrorkit::sky130::Layer;
use mirrorkit::write::{gds, spice};
use mirrorkit::Cell;
use std::path::PathBuf;
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------

#[test]
fn halves_take_their_own_supplies() {
    let (cell, _) = block::build().unwrap();
    let text = spice::netlist(&cell).unwrap();
    let line = |name: &str| {
        text.lines()
            .find(|l| l.starts_with(&format!("X{name} ")))
            .unwrap_or_else(|| panic!("no instance {name}"))
            .to_string()
    };
    assert_eq!(
        line("stage1"),
        "Xstage1 IN Y1 G1 PBA NBIAS VCAS VDDA VSSA preamp_stage"
    );
    assert_eq!(
        line("stage4"),
        "Xstage4 Y3 Y4 G4 PBO NBIAS VCAS VDDO VSSO preamp_stage"
    );
    assert!(line("stage5").starts_with("Xstage5 Y4 OUT G5 PBO NBIAS VCAS GAIN0"));
    assert!(line("stage5").ends_with("VDDO VSSO preamp_stage5"));
    assert!(line("dac").starts_with("Xdac IN OFS0"));
}

// ----------------------------------------------------------------------------
// Layout check on the drawn strip
// ----------------------------------------------------------------------------

#[test]
fn drawn_strip_passes_the_layout_check() {
    let (cell, _) = block::build().unwrap();
    let path = scratch("block").join("preamp.gds");
    std::fs::write(&path, gds::bytes(&cell).unwrap()).unwrap();
    let report = check_layout(&path).unwrap();
    assert!(report.passed(), "{:?}", report.failures);
}

// ----------------------------------------------------------------------------
// Rail drops
// ----------------------------------------------------------------------------

/// One VDDA rail fed at x = 0, 100 um long and 2 um wide, with one riser of a
/// 10 um metal 3 column and one via3 and one via2 at x = 80 um under stage1
fn one_rail() -> (Cell, Vec<Placement>) {
    let mut cell = Cell::new("t", &["VDDA", "VSSA", "VDDO", "VSSO"]);
    let rails = [
        ("VDDA", 0),
        ("VSSA", 10_000),
        ("VDDO", 20_000),
        ("VSSO", 30_000),
    ];
    for (net, y) in rails {
        cell.rect(Layer::Met4, Rect::new(0, y, 100_000, y + 2_000))
            .unwrap();
        cell.label(net, Layer::Met4, Point::new(0, y + 1_000))
            .unwrap();
        for x in [80_000, 90_000] {
            cell.rect(Layer::Via3, Rect::centred(x, y + 1_000, 200, 200))
                .unwrap();
            cell.rect(
                Layer::Met3,
                Rect::new(x - 185, y + 800, x + 185, y + 10_800),
            )
            .unwrap();
            cell.rect(Layer::Via2, Rect::centred(x, y + 10_500, 200, 200))
                .unwrap();
        }
    }
    let placements = [
        "dac", "stage1", "stage2", "stage3", "bias", "stage4", "stage5",
    ]
    .iter()
    .enumerate()
    .map(|(k, name)| {
        let x0 = match *name {
            "stage1" => 75_000,
            "stage4" => 85_000,
            _ => 200_000 + k as i64 * 10_000,
        };
        Placement {
            instance: name.to_string(),
            cell: "c".to_string(),
            at: Rect::new(x0, 0, x0 + 8_000, 40_000),
        }
    })
    .collect();
    (cell, placements)
}

fn scale() -> f64 {
    rails::FULL_CURRENT_UA
        / rails::CURRENTS
            .iter()
            .filter(|(_, net, _)| net.starts_with("VDD"))
            .map(|(_, _, i)| i)
            .sum::<f64>()
}

fn vdda(placements: &[Placement], cell: &Cell) -> rails::RailRow {
    rails::table(cell, placements)
        .unwrap()
        .into_iter()
        .find(|r| r.net == "VDDA")
        .unwrap()
}

#[test]
fn rail_drop_matches_a_hand_calculation() {
    let (cell, placements) = one_rail();
    let row = vdda(&placements, &cell);

    // stage1 owns the riser at 80 um; dac, stage2, stage3 and bias own none and draw
    // through the nearest, at 90 um, so all five share the first 80 um of rail
    let stage1_ma = 310.0 * scale() * 1e-3;
    let others_ma = (6.5 + 310.0 + 310.0 + 87.5) * scale() * 1e-3;
    let riser_ohm = 0.047 * 10.0 / 0.37 + 3.41 + 3.41;
    let rail_80 = MET4_SHEET * 80.0 / 2.0;
    let rail_10 = MET4_SHEET * 10.0 / 2.0;
    let at_80 = (stage1_ma + others_ma) * rail_80 + stage1_ma * riser_ohm;
    let at_90 = (stage1_ma + others_ma) * rail_80 + others_ma * rail_10 + others_ma * riser_ohm;
    assert!(at_90 > at_80);
    assert!(
        (row.drop_mv - at_90).abs() < 1e-6 * at_90,
        "{} against {at_90}",
        row.drop_mv
    );
    assert_eq!(row.worst, "stage2");
    assert!((row.resistance_ohm - 2.35).abs() < 1e-9);
}

#[test]
fn the_heavier_riser_is_the_worst_in_either_order() {
    // stage1 alone on the far riser, the rest on the near one
    let (cell, mut placements) = one_rail();
    for p in placements.iter_mut() {
        p.at = match p.instance.as_str() {
            "stage1" => Rect::new(85_000, 0, 93_000, 40_000),
            "dac" | "stage2" | "stage3" | "bias" => Rect::new(75_000, 0, 83_000, 40_000),
            _ => p.at,
        };
    }
    let near_heavy = vdda(&placements, &cell);
    assert_eq!(near_heavy.worst, "stage2");

    // the same loads, swapped between the risers
    for p in placements.iter_mut() {
        p.at = match p.instance.as_str() {
            "stage1" => Rect::new(75_000, 0, 83_000, 40_000),
            "dac" | "stage2" | "stage3" | "bias" => Rect::new(85_000, 0, 93_000, 40_000),
            _ => p.at,
        };
    }
    let far_heavy = vdda(&placements, &cell);
    assert_eq!(far_heavy.worst, "stage2");
    assert!(far_heavy.drop_mv > near_heavy.drop_mv);
}

#[test]
fn a_rail_without_a_label_or_a_riser_fails() {
    let (mut cell, placements) = one_rail();
    cell.labels.retain(|l| l.net != "VSSO");
    assert!(rails::table(&cell, &placements).is_err());

    let (mut cell, placements) = one_rail();
    cell.shapes
        .retain(|s| !(s.layer == Layer::Via3 && s.rect.y0 > 30_000));
    assert!(rails::table(&cell, &placements).is_err());
}

#[test]
fn drawn_rails_drop_less_than_5_mv() {
    let (cell, placements) = block::build().unwrap();
    for row in rails::table(&cell, &placements).unwrap() {
        assert!(row.drop_mv < 5.0, "{} drops {} mV", row.net, row.drop_mv);
        assert!(
            row.drop_mv > 0.1,
            "{} drops only {} mV",
            row.net,
            row.drop_mv
        );
    }
}

/// Magic's lumped resistance of the drawn VDDA rail, alone in a GDS with a label at each end
#[test]
fn magic_extracts_the_calculated_rail_resistance() {
    let (cell, placements) = block::build().unwrap();
    let (rail, _) = rails::rail(&cell, "VDDA").unwrap();
    let row = rails::table(&cell, &placements)
        .unwrap()
        .into_iter()
        .find(|r| r.net == "VDDA")
        .unwrap();

    let mut alone = Cell::new("rail", &["A", "B"]);
    let rail = rail.translate(-rail.x0, -rail.y0);
    alone.rect(Layer::Met4, rail).unwrap();
    let y = rail.centre().y;
    alone
        .label("A", Layer::Met4, Point::new(rail.x0 + 1_000, y))
        .unwrap();
    alone
        .label("B", Layer::Met4, Point::new(rail.x1 - 1_000, y))
        .unwrap();
    let dir = scratch("rail");
    std::fs::write(dir.join("rail.gds"), gds::bytes(&alone).unwrap()).unwrap();
    std::fs::write(
        dir.join("rail.tcl"),
        "gds read rail.gds\nload rail\nselect top cell\nextract do resistance\nextract all\nquit -noprompt\n",
    )
    .unwrap();
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit");
    let status = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(format!("{pdk}/sky130A/libs.tech/magic/sky130A.magicrc"))
        .arg("rail.tcl")
        .current_dir(&dir)
        .output()
        .expect("magic must run");
    assert!(status.status.success());
    let ext = std::fs::read_to_string(dir.join("rail.ext")).unwrap();
    let ohm: f64 = ext
        .lines()
        .find(|l| l.starts_with("node \"A\""))
        .and_then(|l| l.split_whitespace().nth(2))
        .and_then(|v| v.parse().ok())
        .expect("a node line for A with its resistance");

    // Magic rounds the lumped resistance to a whole ohm
    assert!(
        (ohm - row.resistance_ohm).abs() <= 0.5 + 0.02 * row.resistance_ohm,
        "Magic {ohm} ohm, table {} ohm",
        row.resistance_ohm
    );
}
