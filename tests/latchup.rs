// ============================================================================
// latchup.rs             Taps within reach of every diffusion
// ============================================================================

mod common;

use mirrorkit::geometry::Rect;
use mirrorkit::primitives::array::UnitArray;
use mirrorkit::primitives::parts::farthest_from_taps;
use mirrorkit::primitives::{project_cells, Mirror};
use mirrorkit::sky130::rules::LATCHUP_DISTANCE;
use mirrorkit::sky130::{Device, Layer};
use mirrorkit::{Cell, Error};

fn shapes(cell: &Cell, layer: Layer) -> Vec<Rect> {
    cell.flat_shapes()
        .into_iter()
        .filter(|s| s.layer == layer)
        .map(|s| s.rect)
        .collect()
}

fn rule_of(result: Result<Cell, Error>) -> &'static str {
    match result {
        Err(Error::Rule { rule, .. }) => rule,
        other => panic!("expected a rule error, got {other:?}"),
    }
}

// ----------------------------------------------------------------------------
// Drawn cells
// ----------------------------------------------------------------------------

#[test]
fn every_project_cell_keeps_its_diffusion_within_reach_of_a_tap() {
    for cell in project_cells().unwrap() {
        let farthest = farthest_from_taps(&shapes(&cell, Layer::Diff), &shapes(&cell, Layer::Tap));
        assert!(
            farthest.is_some_and(|d| d < LATCHUP_DISTANCE),
            "{}: {farthest:?}",
            cell.name
        );
    }
}

#[test]
fn second_tap_appears_only_past_the_reach_of_the_rail() {
    let taps = |width: i64| {
        let cell = Mirror::new("t", Device::Nfet01v8)
            .unit(width, 1000)
            .ratio(1, 1)
            .build()
            .unwrap();
        shapes(&cell, Layer::Tap).len()
    };
    assert_eq!(taps(14_150), 1);
    assert_eq!(taps(14_155), 2);
}

// ----------------------------------------------------------------------------
// Refusals just past the reach of two taps
// ----------------------------------------------------------------------------

#[test]
fn mirror_finger_past_two_taps() {
    for (device, rule) in [(Device::Nfet01v8, "LU.2"), (Device::Pfet01v8, "LU.3")] {
        let mirror = |width: i64| {
            Mirror::new("t", device)
                .unit(width, 1000)
                .ratio(1, 1)
                .build()
        };
        assert!(mirror(28_250).is_ok());
        assert_eq!(rule_of(mirror(28_255)), rule);
    }
}

#[test]
fn array_finger_past_the_rails() {
    for (device, rule) in [(Device::Nfet01v8, "LU.2"), (Device::Pfet01v8, "LU.3")] {
        let array = |width: i64| {
            UnitArray::new("t", device)
                .unit(width, 1000)
                .size(2, 2)
                .assign("A", &[(0, 0), (0, 1), (1, 0), (1, 1)])
                .build()
        };
        assert!(array(28_300).is_ok());
        assert_eq!(rule_of(array(28_310)), rule);
    }
}

#[test]
fn command_line_refuses_past_the_reach_and_writes_nothing() {
    let cases: [(&str, &str, &[&str], &str); 3] = [
        (
            "pair",
            "lu_pair_p",
            &[
                "--device",
                "pfet_01v8",
                "--w",
                "54.86",
                "--l",
                "0.5",
                "--fingers",
                "2",
            ],
            "rule LU.3",
        ),
        (
            "cascode",
            "lu_cascode_n",
            &[
                "--device",
                "nfet_01v8",
                "--w",
                "14.155",
                "--l",
                "1",
                "--ratio",
                "1:1",
            ],
            "rule LU.2",
        ),
        (
            "mirror",
            "lu_mirror_n",
            &[
                "--device",
                "nfet_01v8",
                "--w",
                "28.255",
                "--l",
                "1",
                "--ratio",
                "1:1",
            ],
            "rule LU.2",
        ),
    ];
    for (kind, case, args, says) in cases {
        common::refused(kind, case, args, says);
    }
}

#[test]
fn command_line_accepts_the_last_size_within_reach() {
    common::accepted(
        "pair",
        "lu_pair_p_within",
        &[
            "--device",
            "pfet_01v8",
            "--w",
            "54.85",
            "--l",
            "0.5",
            "--fingers",
            "2",
        ],
    );
    common::accepted(
        "cascode",
        "lu_cascode_n_within",
        &[
            "--device",
            "nfet_01v8",
            "--w",
            "14.15",
            "--l",
            "1",
            "--ratio",
            "1:1",
        ],
    );
}

// ----------------------------------------------------------------------------
// The draws that first failed LU.2 and LU.3
// ----------------------------------------------------------------------------

#[test]
fn first_failing_draws_now_build() {
    common::accepted(
        "mirror",
        "lu_m1",
        &[
            "--device",
            "nfet_01v8_lvt",
            "--w",
            "18.55",
            "--l",
            "0.5",
            "--fingers",
            "1",
            "--ratio",
            "3:10",
        ],
    );
    common::accepted(
        "cascode",
        "lu_c1",
        &[
            "--device",
            "nfet_01v8_lvt",
            "--w",
            "12.15",
            "--l",
            "0.15",
            "--fingers",
            "2",
            "--ratio",
            "6:5",
        ],
    );
    common::accepted(
        "pair",
        "lu_p1",
        &[
            "--device",
            "pfet_01v8",
            "--w",
            "31.5",
            "--l",
            "0.5",
            "--fingers",
            "2",
        ],
    );
}
