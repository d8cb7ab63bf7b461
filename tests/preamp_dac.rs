// ============================================================================
// preamp_dac.rs          Offset DAC netlist, decoder and refusals
// ============================================================================

use mirrorkit::preamp::dac::{Dac, GROUPS};
use mirrorkit::write::spice;
use mirrorkit::Error;
use std::collections::BTreeMap;

/// One finger of the written netlist
struct Finger {
    model: String,
    drain: String,
    gate: String,
    source: String,
    width: String,
    length: String,
}

fn fingers(text: &str) -> Vec<Finger> {
    text.lines()
        .filter(|l| l.starts_with('X'))
        .map(|l| {
            let f: Vec<&str> = l.split_whitespace().collect();
            assert_eq!(f.len(), 9, "{l}");
            Finger {
                model: f[5].trim_start_matches("sky130_fd_pr__").to_string(),
                drain: f[1].to_string(),
                gate: f[2].to_string(),
                source: f[3].to_string(),
                width: f[6].to_string(),
                length: f[7].to_string(),
            }
        })
        .collect()
}

/// Logic levels of every net that the decoder's devices reach, for one code, found by
/// switching conducting fingers until nothing changes
fn levels(devices: &[Finger], code: usize) -> BTreeMap<String, bool> {
    let mut level: BTreeMap<String, bool> = BTreeMap::new();
    level.insert("VDDA".into(), true);
    level.insert("VSSA".into(), false);
    for bit in 0..5 {
        level.insert(format!("OFS{bit}"), code >> bit & 1 == 1);
    }
    for _ in 0..20 {
        let mut changed = false;
        for d in devices {
            let Some(&gate) = level.get(&d.gate) else {
                continue;
            };
            let on = if d.model.starts_with("pfet") {
                !gate
            } else {
                gate
            };
            if !on {
                continue;
            }
            for (from, to) in [(&d.source, &d.drain), (&d.drain, &d.source)] {
                if let (Some(&value), false) = (level.get(from), level.contains_key(to)) {
                    if to != "X" {
                        level.insert(to.clone(), value);
                        changed = true;
                    }
                }
            }
        }
        if !changed {
            break;
        }
    }
    level
}

#[test]
fn every_code_switches_its_own_units_onto_x() {
    let text = spice::netlist(&Dac::chosen().build().unwrap()).unwrap();
    let devices = fingers(&text);
    let logic: Vec<Finger> = fingers(&text)
        .into_iter()
        .filter(|d| d.gate != "NDAC" && d.gate != "PBA")
        .collect();
    for code in 0..32 {
        let level = levels(&logic, code);
        let mut units = 0;
        for (group, count) in GROUPS {
            let switch = devices
                .iter()
                .find(|d| {
                    d.drain == "X" && d.source == group || d.source == "X" && d.drain == group
                })
                .unwrap_or_else(|| panic!("no switch for {group}"));
            let on = *level
                .get(&switch.gate)
                .unwrap_or_else(|| panic!("code {code}: {} has no level", switch.gate));
            if on {
                units += count;
            }
        }
        assert_eq!(units, code, "code {code}");
    }
}

#[test]
fn centre_carry_swaps_fifteen_units() {
    let text = spice::netlist(&Dac::chosen().build().unwrap()).unwrap();
    let logic: Vec<Finger> = fingers(&text)
        .into_iter()
        .filter(|d| d.gate != "NDAC" && d.gate != "PBA")
        .collect();
    let on = |code: usize| -> Vec<bool> {
        let level = levels(&logic, code);
        ["T1", "OFS4", "T3", "OFS2", "OFS1", "OFS0"]
            .iter()
            .map(|line| level[*line])
            .collect()
    };
    let swapped: usize = on(15)
        .iter()
        .zip(on(16))
        .zip(GROUPS)
        .filter(|((a, b), _)| **a != *b)
        .map(|(_, (_, count))| count)
        .sum();
    assert_eq!(swapped, 15);
}

#[test]
fn dac_netlist_has_the_units_source_and_ports() {
    let text = spice::netlist(&Dac::chosen().build().unwrap()).unwrap();
    assert!(text.contains("\n.subckt preamp_dac X OFS0 OFS1 OFS2 OFS3 OFS4 PBA NDAC VDDA VSSA\n"));
    assert!(!text.to_ascii_lowercase().contains(" m="));
    let devices = fingers(&text);
    for (group, count) in GROUPS {
        let units = devices
            .iter()
            .filter(|d| d.gate == "NDAC" && (d.drain == group || d.source == group))
            .count();
        assert_eq!(units, 2 * count, "{group}");
    }
    assert!(devices
        .iter()
        .filter(|d| d.gate == "NDAC")
        .all(|d| d.model == "nfet_01v8" && d.width == "W=0.84" && d.length == "L=4"));
    let source: Vec<&Finger> = devices
        .iter()
        .filter(|d| d.gate == "PBA" && (d.drain == "X" || d.source == "X"))
        .collect();
    assert_eq!(source.len(), 1);
    assert!(source
        .iter()
        .all(|d| d.model == "pfet_01v8" && d.width == "W=10" && d.length == "L=1"));
}

#[test]
fn refusals() {
    let parameter = |dac: Dac| match dac.build() {
        Err(Error::Parameter { name, .. }) => name,
        other => panic!(
            "expected a parameter error, got {:?}",
            other.map(|c| c.name)
        ),
    };
    let mut four_bits = Dac::chosen();
    four_bits.bits = 4;
    assert_eq!(parameter(four_bits), "bits");
    let mut odd = Dac::chosen();
    odd.array = (3, 11);
    assert_eq!(parameter(odd), "array");
    let mut small = Dac::chosen();
    small.array = (5, 6);
    assert_eq!(parameter(small), "array");
    let mut three = Dac::chosen();
    three.unit.count = 3;
    assert_eq!(parameter(three), "unit");
    let mut larger = Dac::chosen();
    larger.array = (6, 6);
    assert!(
        larger.build().is_ok(),
        "36 places hold 31 units and five spares"
    );
}
