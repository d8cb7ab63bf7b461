// ============================================================================
// check_layout.rs        Rails and guard ring read back from GDS
// ============================================================================

use gds21::{
    GdsBoundary, GdsElement, GdsLibrary, GdsPath, GdsPoint, GdsStrans, GdsStruct, GdsTextElem,
};
use mirrorkit::cell::Instance;
use mirrorkit::check::{self, Layout, Report};
use mirrorkit::geometry::{Point, Rect, Transform};
use mirrorkit::primitives::mirror::Mirror;
use mirrorkit::primitives::ring::{GuardRing, RingKind, CLEARANCE};
use mirrorkit::route::{strap, tap_rail};
use mirrorkit::sky130::rules::MET1_WIDTH;
use mirrorkit::sky130::{Device, Layer, Polarity};
use mirrorkit::Cell;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

// ----------------------------------------------------------------------------
// Test strip
// ----------------------------------------------------------------------------

const RAIL_PITCH: i64 = 3_000;
const RAIL_HEIGHT: i64 = 400;
const ORIGIN: i64 = 10_000;
const INSTANCE_GAP: i64 = 10_000;

/// N-well under n taps of VDDA and VDDO
#[derive(Debug, Clone, Copy, PartialEq)]
enum Wells {
    Common,
    Apart(i64),
}

/// SUBCUT over a p tap of VSSA, next to the one over the tap of VSSO
#[derive(Debug, Clone, Copy, PartialEq)]
enum VssaCut {
    Shared,
    Apart(i64),
}

/// A second tap loop, drawn before or after the main ring
#[derive(Debug, Clone, Copy, PartialEq)]
enum Decoy {
    AroundBias { first: bool },
    AroundStray { first: bool },
}

#[derive(Debug, Clone, Default)]
struct Strip {
    /// Metal 1 wire from VDDA towards VDDO, ending this far short of it
    vdd_wire: Option<i64>,
    /// Metal 1 block that meets VDDA and VDDO at corners only
    corner_block: bool,
    vsso_to_vdda: bool,
    wells: Option<Wells>,
    vssa_cut: Option<VssaCut>,
    /// VSSO tap on the open substrate
    vsso_uncut: bool,
    ring_gap: bool,
    gap_bridge: bool,
    /// One more gate in the stage cell, outside the ring
    stray_gate: bool,
    decoy: Option<Decoy>,
    ring_untied: bool,
    unlabelled: Option<&'static str>,
    /// Columns and rows of stage cells inside the ring
    array: Option<(usize, usize)>,
}

fn grid_floor(value: i64) -> i64 {
    value.div_euclid(5) * 5
}

fn ring(top: &mut Cell, around: Rect) -> mirrorkit::primitives::ring::RingShapes {
    GuardRing::new("ring", RingKind::PTap)
        .draw(top, around.expand(CLEARANCE))
        .unwrap()
}

/// Stray gate of the stage cell, in the cell's own coordinates
fn stray_gate(cell: &mut Cell) -> Rect {
    cell.rect(Layer::Diff, Rect::new(-4_000, 1_000, -3_000, 1_600))
        .unwrap();
    cell.rect(Layer::Poly, Rect::new(-3_600, 800, -3_400, 1_800))
        .unwrap();
    Rect::new(-4_000, 800, -3_000, 1_800)
}

impl Strip {
    fn build(&self) -> Cell {
        let mut stage = Mirror::new("stage", Device::Nfet01v8)
            .unit(2_000, 1_000)
            .ratio(1, 2)
            .build()
            .unwrap();
        let mirror = stage.boundary.unwrap();
        let stray = self.stray_gate.then(|| stray_gate(&mut stage));
        let bias = Mirror::new("bias", Device::Nfet01v8)
            .unit(2_000, 1_000)
            .ratio(1, 1)
            .build()
            .unwrap();
        let input = stage.labels.iter().find(|l| l.net == "IN").unwrap().at;
        let mut top = Cell::new("top", &["VDDA", "VDDO", "VSSA", "VSSO", "IN"]);

        // instances
        let (columns, rows) = self.array.unwrap_or((1, 1));
        let pitch_x = mirror.width() + 2_000;
        let pitch_y = mirror.height() + 2_000;
        for row in 0..rows {
            for column in 0..columns {
                top.instances.push(Instance {
                    name: format!("stage_{row}_{column}"),
                    cell: Box::new(stage.clone()),
                    transform: Transform::translate(
                        ORIGIN + column as i64 * pitch_x,
                        ORIGIN + row as i64 * pitch_y,
                    ),
                    nets: Vec::new(),
                });
            }
        }
        let stages = Rect::new(
            ORIGIN,
            ORIGIN,
            ORIGIN + (columns as i64 - 1) * pitch_x + mirror.width(),
            ORIGIN + (rows as i64 - 1) * pitch_y + mirror.height(),
        );
        let bias_at = Point::new(stages.x1 + INSTANCE_GAP, ORIGIN);
        top.instances.push(Instance {
            name: "bias".into(),
            cell: Box::new(bias.clone()),
            transform: Transform::translate(bias_at.x, bias_at.y),
            nets: Vec::new(),
        });
        let bias_box = bias.boundary.unwrap().translate(bias_at.x, bias_at.y);

        // rings
        let decoy = |top: &mut Cell| match self.decoy {
            Some(Decoy::AroundBias { .. }) => {
                ring(top, bias_box);
            }
            Some(Decoy::AroundStray { .. }) => {
                let stray = stray.expect("a decoy around the stray gate needs the gate");
                ring(top, stray.translate(ORIGIN, ORIGIN));
            }
            None => {}
        };
        let decoy_first = matches!(
            self.decoy,
            Some(Decoy::AroundBias { first: true } | Decoy::AroundStray { first: true })
        );
        if decoy_first {
            decoy(&mut top);
        }
        let main = ring(&mut top, stages);
        if !decoy_first {
            decoy(&mut top);
        }
        if self.ring_gap {
            let right = Rect::new(main.inner.x1, main.inner.y0, main.outer.x1, main.inner.y1);
            let split = grid_floor((right.y0 + right.y1) / 2);
            top.shapes
                .retain(|s| !(s.layer == Layer::Tap && s.rect == right));
            top.rect(Layer::Tap, Rect::new(right.x0, right.y0, right.x1, split))
                .unwrap();
            top.rect(
                Layer::Tap,
                Rect::new(right.x0, split + 5, right.x1, right.y1),
            )
            .unwrap();
            if self.gap_bridge {
                top.rect(
                    Layer::Tap,
                    Rect::new(right.x0, split - 200, right.x1, split + 205),
                )
                .unwrap();
            }
        }

        // rails, from the bottom VSSA, VSSO, VDDA, VDDO
        let x_end = bias_box.x1 + 5_000;
        let vssa = main.outer.y1.max(bias_box.y1) + 3_000;
        let [vsso, vdda, vddo] = [1, 2, 3].map(|k| vssa + k * RAIL_PITCH);
        let rail = |top: &mut Cell, y: i64| {
            strap(
                top,
                Layer::Met1,
                Rect::new(0, y - RAIL_HEIGHT / 2, x_end, y + RAIL_HEIGHT / 2),
            )
            .unwrap()
        };
        let tap_under = |top: &mut Cell, polarity: Polarity, y: i64| {
            tap_rail(
                top,
                polarity,
                Rect::new(1_000, y - 150, x_end - 1_000, y + 150),
                RAIL_HEIGHT,
            )
            .unwrap()
        };
        let rails = [vdda, vddo, vssa, vsso].map(|y| rail(&mut top, y));

        // substrate taps and SUBCUT
        tap_under(&mut top, Polarity::N, vsso);
        let middle = vssa + RAIL_PITCH / 2;
        let vsso_cut_from = match self.vssa_cut {
            Some(VssaCut::Apart(gap)) => middle + gap,
            _ => vsso - 1_000,
        };
        if let Some(cut) = self.vssa_cut {
            tap_under(&mut top, Polarity::N, vssa);
            let to = if cut == VssaCut::Shared {
                vsso + 1_000
            } else {
                middle
            };
            top.rect(Layer::SubstrateCut, Rect::new(0, vssa - 1_000, x_end, to))
                .unwrap();
        }
        if !self.vsso_uncut && self.vssa_cut != Some(VssaCut::Shared) {
            top.rect(
                Layer::SubstrateCut,
                Rect::new(0, vsso_cut_from, x_end, vsso + 1_000),
            )
            .unwrap();
        }

        // n taps and wells
        if let Some(wells) = self.wells {
            tap_under(&mut top, Polarity::P, vdda);
            tap_under(&mut top, Polarity::P, vddo);
            let middle = vdda + RAIL_PITCH / 2;
            match wells {
                Wells::Common => top.rect(
                    Layer::Nwell,
                    Rect::new(500, vdda - 1_000, x_end - 500, vddo + 1_000),
                ),
                Wells::Apart(gap) => top
                    .rect(
                        Layer::Nwell,
                        Rect::new(500, vdda - 1_000, x_end - 500, middle),
                    )
                    .and_then(|_| {
                        top.rect(
                            Layer::Nwell,
                            Rect::new(500, middle + gap, x_end - 500, vddo + 1_000),
                        )
                    }),
            }
            .unwrap();
        }

        // wires
        if let Some(gap) = self.vdd_wire {
            let wire = Rect::new(2_000, rails[0].y1, 2_000 + MET1_WIDTH, rails[1].y0 - gap);
            strap(&mut top, Layer::Met1, wire).unwrap();
        }
        if self.corner_block {
            let block = Rect::new(x_end, rails[0].y1, x_end + 2 * MET1_WIDTH, rails[1].y0);
            top.rect(Layer::Met1, block).unwrap();
        }
        if self.vsso_to_vdda {
            let wire = Rect::new(3_000, rails[3].y1, 3_000 + MET1_WIDTH, rails[0].y0);
            strap(&mut top, Layer::Met1, wire).unwrap();
        }
        if !self.ring_untied {
            let side = main.met1[1];
            let x = grid_floor(side.centre().x);
            top.rect(
                Layer::Met1,
                Rect::new(x - 200, side.y0, x + 200, rails[2].y1),
            )
            .unwrap();
        }

        // labels
        for (net, rail) in ["VDDA", "VDDO", "VSSA", "VSSO"].iter().zip(rails) {
            if self.unlabelled != Some(*net) {
                top.label(
                    net,
                    Layer::Met1,
                    Point::new(grid_floor(rail.centre().x), rail.centre().y),
                )
                .unwrap();
            }
        }
        if self.unlabelled != Some("IN") {
            let at = Point::new(input.x + ORIGIN, input.y + ORIGIN);
            let (x, y) = (grid_floor(at.x), grid_floor(at.y));
            top.rect(Layer::Met2, Rect::new(x - 200, y - 200, x + 200, y + 200))
                .unwrap();
            top.label("IN", Layer::Met2, at).unwrap();
        }
        top
    }

    fn write(&self, name: &str) -> PathBuf {
        let path = scratch().join(format!("{name}.gds"));
        std::fs::write(&path, mirrorkit::write::gds::bytes(&self.build()).unwrap()).unwrap();
        path
    }

    fn report(&self, name: &str) -> Report {
        check::check_layout(&self.write(name)).unwrap()
    }

    fn failures(&self, name: &str) -> Vec<String> {
        self.report(name).failures
    }
}

fn scratch() -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("check_layout");
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn none() -> Vec<String> {
    Vec::new()
}

fn one(failure: &str) -> Vec<String> {
    vec![failure.to_string()]
}

// ----------------------------------------------------------------------------
// Rails
// ----------------------------------------------------------------------------

#[test]
fn clean_strip_passes() {
    let report = Strip::default().report("clean");
    assert_eq!(report.failures, none());
    assert_eq!(report.summary.top, "top");
    assert!(report.summary.devices > 4, "{}", report.summary);
    assert!(report.summary.nets > 4, "{}", report.summary);
}

#[test]
fn minimum_metal_1_wire_joins_two_rails() {
    let wire = |gap| Strip {
        vdd_wire: Some(gap),
        ..Default::default()
    };
    assert_eq!(wire(0).failures("wire"), one("VDDA and VDDO are joined"));
    assert_eq!(wire(5).failures("wire_short"), none());
    let corners = Strip {
        corner_block: true,
        ..Default::default()
    };
    assert_eq!(corners.failures("wire_corners"), none());
}

#[test]
fn shorts_name_rails_in_list_order() {
    let lower = Strip {
        vsso_to_vdda: true,
        ..Default::default()
    };
    assert_eq!(
        lower.failures("short_vsso"),
        one("VDDA and VSSO are joined")
    );
    let both = Strip {
        vsso_to_vdda: true,
        vdd_wire: Some(0),
        ..Default::default()
    };
    assert_eq!(
        both.failures("short_three"),
        [
            "VDDA and VDDO are joined",
            "VDDA and VSSO are joined",
            "VDDO and VSSO are joined"
        ]
    );
}

#[test]
fn n_taps_in_one_well_join_their_rails() {
    let wells = |wells| Strip {
        wells: Some(wells),
        ..Default::default()
    };
    assert_eq!(
        wells(Wells::Common).failures("well_common"),
        one("VDDA and VDDO are joined")
    );
    assert_eq!(
        wells(Wells::Apart(0)).failures("well_abutting"),
        one("VDDA and VDDO are joined")
    );
    assert_eq!(wells(Wells::Apart(5)).failures("well_apart"), none());
}

#[test]
fn p_taps_under_one_subcut_join_their_rails() {
    let cut = |cut| Strip {
        vssa_cut: Some(cut),
        ..Default::default()
    };
    assert_eq!(
        cut(VssaCut::Shared).failures("cut_shared"),
        one("VSSA and VSSO are joined")
    );
    assert_eq!(
        cut(VssaCut::Apart(0)).failures("cut_abutting"),
        one("VSSA and VSSO are joined")
    );
    assert_eq!(cut(VssaCut::Apart(5)).failures("cut_apart"), none());
    let open = Strip {
        vsso_uncut: true,
        ..Default::default()
    };
    assert_eq!(open.failures("cut_none"), one("VSSA and VSSO are joined"));
}

#[test]
fn unlabelled_rail_or_input_fails() {
    let missing = |net| Strip {
        unlabelled: Some(net),
        ..Default::default()
    };
    assert_eq!(
        missing("VDDO").failures("no_vddo"),
        one("VDDO is not labelled")
    );
    assert_eq!(missing("IN").failures("no_in"), one("IN is not labelled"));
}

// ----------------------------------------------------------------------------
// Guard ring
// ----------------------------------------------------------------------------

#[test]
fn ring_with_a_gap_of_one_grid_step_is_open() {
    let gap = Strip {
        ring_gap: true,
        ..Default::default()
    };
    assert_eq!(
        gap.failures("ring_gap"),
        one("the guard ring around stage 1 and the DAC is not closed")
    );
    let bridged = Strip {
        ring_gap: true,
        gap_bridge: true,
        ..Default::default()
    };
    assert_eq!(bridged.failures("ring_bridged"), none());
}

#[test]
fn device_of_the_input_instance_outside_the_ring_fails() {
    let stray = Strip {
        stray_gate: true,
        ..Default::default()
    };
    assert_eq!(
        stray.failures("ring_stray"),
        one("device at (6.5, 11.3) um of instance 0 is outside the guard ring")
    );
}

#[test]
fn best_ring_does_not_depend_on_file_order() {
    for first in [true, false] {
        let bias = Strip {
            decoy: Some(Decoy::AroundBias { first }),
            ..Default::default()
        };
        assert_eq!(bias.failures(&format!("decoy_bias_{first}")), none());
        let stray = Strip {
            stray_gate: true,
            decoy: Some(Decoy::AroundStray { first }),
            ..Default::default()
        };
        assert_eq!(
            stray.failures(&format!("decoy_stray_{first}")),
            one("device at (6.5, 11.3) um of instance 0 is outside the guard ring")
        );
    }
}

#[test]
fn ring_off_vssa_fails() {
    let untied = Strip {
        ring_untied: true,
        ..Default::default()
    };
    assert_eq!(
        untied.failures("ring_untied"),
        one("the guard ring is not on VSSA")
    );
}

// ----------------------------------------------------------------------------
// Unreadable input
// ----------------------------------------------------------------------------

fn refused(path: &Path, says: &str) {
    match check::check_layout(path) {
        Err(error) => {
            let text = error.to_string();
            assert!(text.contains(says), "'{text}' does not say {says}");
            assert_eq!(text.lines().count(), 1, "{text}");
        }
        Ok(report) => panic!("{} was checked: {report:?}", path.display()),
    }
}

fn edited(name: &str, edit: impl Fn(&mut GdsLibrary)) -> PathBuf {
    let mut library = mirrorkit::write::gds::library(&Strip::default().build()).unwrap();
    edit(&mut library);
    let path = scratch().join(format!("{name}.gds"));
    library.save(&path).unwrap();
    path
}

fn top_elements(library: &mut GdsLibrary) -> &mut Vec<GdsElement> {
    &mut library.structs.last_mut().unwrap().elems
}

fn polygon(layer: i16, datatype: i16, points: &[(i32, i32)]) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(points),
        ..Default::default()
    })
}

#[test]
fn missing_or_garbled_file_fails() {
    refused(&scratch().join("absent.gds"), "cannot read");
    let bytes = mirrorkit::write::gds::bytes(&Strip::default().build()).unwrap();
    for (name, length) in [
        ("half", bytes.len() / 2),
        ("no_endlib", bytes.len() - 4),
        ("odd", bytes.len() - 3),
    ] {
        let path = scratch().join(format!("truncated_{name}.gds"));
        std::fs::write(&path, &bytes[..length]).unwrap();
        refused(&path, "");
    }
    // month 13 of the library's modification date
    let mut dated = bytes.clone();
    dated[12..14].copy_from_slice(&13i16.to_be_bytes());
    let path = scratch().join("bad_date.gds");
    std::fs::write(&path, &dated).unwrap();
    refused(&path, "impossible date");
}

#[test]
fn unknown_layer_or_element_fails() {
    let square = [(0, 0), (100, 0), (100, 100), (0, 100), (0, 0)];
    let layer = edited("layer_50_0", |l| {
        top_elements(l).push(polygon(50, 0, &square))
    });
    refused(&layer, "50/0");
    let label_layer = edited("polygon_68_5", |l| {
        top_elements(l).push(polygon(68, 5, &square))
    });
    refused(&label_layer, "68/5");
    let slanted = edited("slanted", |l| {
        top_elements(l).push(polygon(
            68,
            20,
            &[(0, 0), (100, 0), (80, 100), (0, 100), (0, 0)],
        ))
    });
    refused(&slanted, "not Manhattan");
    let path = edited("path", |l| {
        top_elements(l).push(GdsElement::GdsPath(GdsPath {
            layer: 68,
            datatype: 20,
            xy: GdsPoint::vec(&[(0, 0), (1_000, 0)]),
            width: Some(140),
            ..Default::default()
        }))
    });
    refused(&path, "path");
}

#[test]
fn unsupported_placement_or_second_top_fails() {
    let magnified = edited("magnified", |l| {
        for element in top_elements(l) {
            if let GdsElement::GdsStructRef(reference) = element {
                reference.strans = Some(GdsStrans {
                    mag: Some(2.0),
                    ..Default::default()
                });
            }
        }
    });
    refused(&magnified, "magnification");
    let two_tops = edited("two_tops", |l| l.structs.push(GdsStruct::new("stray")));
    refused(&two_tops, "2 top cells (top, stray)");
}

#[test]
fn label_on_no_shape_fails() {
    let path = edited("label_off_metal", |l| {
        top_elements(l).push(GdsElement::GdsTextElem(GdsTextElem {
            string: "VDDA".into(),
            layer: 68,
            texttype: 5,
            xy: GdsPoint::new(-50_000, -50_000),
            ..Default::default()
        }))
    });
    refused(
        &path,
        "label VDDA at (-50, -50) um on 68/5 sits on no 68/20 shape",
    );
}

// ----------------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------------

fn command(path: &Path) -> (bool, String, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_mirrorkit"))
        .arg("check-layout")
        .arg(path)
        .output()
        .unwrap();
    (
        output.status.success(),
        String::from_utf8_lossy(&output.stdout).to_string(),
        String::from_utf8_lossy(&output.stderr).to_string(),
    )
}

#[test]
fn command_prints_a_summary_or_each_failure() {
    let (passed, stdout, stderr) = command(&Strip::default().write("cli_clean"));
    assert!(passed, "{stderr}");
    assert_eq!(stdout.lines().count(), 1, "{stdout}");
    assert!(
        stdout.starts_with("mirrorkit: check-layout passed on top: "),
        "{stdout}"
    );

    let shorted = Strip {
        vdd_wire: Some(0),
        ring_gap: true,
        ..Default::default()
    };
    let (passed, stdout, stderr) = command(&shorted.write("cli_short"));
    assert!(!passed && stdout.is_empty());
    assert_eq!(
        stderr.lines().collect::<Vec<_>>(),
        [
            "mirrorkit: VDDA and VDDO are joined",
            "mirrorkit: the guard ring around stage 1 and the DAC is not closed"
        ]
    );

    let (passed, _, stderr) = command(&scratch().join("absent.gds"));
    assert!(!passed);
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
}

// ----------------------------------------------------------------------------
// Second method and size
// ----------------------------------------------------------------------------

/// Whether KLayout's netlist extraction puts two labelled nets on one net
fn klayout_joined(path: &Path, a: &str, b: &str) -> bool {
    let python = std::env::var("PYTHON_EXE").expect("PYTHON_EXE names a Python with klayout");
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/check_layout_klayout.py");
    let output = Command::new(python)
        .arg(script)
        .arg(path)
        .args([a, b])
        .output()
        .unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(
        output.status.success(),
        "{stdout}{}",
        String::from_utf8_lossy(&output.stderr)
    );
    match stdout.trim() {
        "joined" => true,
        "apart" => false,
        other => panic!("KLayout printed '{other}'"),
    }
}

#[test]
fn klayout_agrees_on_joined_rails() {
    let cases = [
        ("kl_clean", Strip::default(), "VDDA", "VDDO", false),
        (
            "kl_wire",
            Strip {
                vdd_wire: Some(0),
                ..Default::default()
            },
            "VDDA",
            "VDDO",
            true,
        ),
        ("kl_clean", Strip::default(), "VSSA", "VSSO", false),
        (
            "kl_well",
            Strip {
                wells: Some(Wells::Common),
                ..Default::default()
            },
            "VDDA",
            "VDDO",
            true,
        ),
        (
            "kl_cut",
            Strip {
                vssa_cut: Some(VssaCut::Shared),
                ..Default::default()
            },
            "VSSA",
            "VSSO",
            true,
        ),
    ];
    for (name, strip, a, b, joined) in cases {
        let path = strip.write(name);
        let nets = check::connect(&Layout::read(&path).unwrap()).unwrap();
        assert_eq!(nets.joined(a, b), joined, "{name}: {a} and {b}");
        assert_eq!(
            klayout_joined(&path, a, b),
            joined,
            "{name}: KLayout, {a} and {b}"
        );
    }
}

#[test]
fn block_of_a_hundred_thousand_rectangles_checks_in_seconds() {
    let block = Strip {
        array: Some((60, 10)),
        ..Default::default()
    };
    let path = block.write("block");
    let start = Instant::now();
    let report = check::check_layout(&path).unwrap();
    let seconds = start.elapsed().as_secs_f64();
    eprintln!("{} in {seconds:.2} s", report.summary);
    assert_eq!(report.failures, none());
    assert!(report.summary.shapes > 90_000, "{}", report.summary);
    assert!(seconds < 10.0, "{seconds} s");
}
