// ============================================================================
// preamp_benches_ngspice.rs  Calibrated benches held to plain decks
// ============================================================================

// These cases simulate the extracted strip of a signoff run, so they are
// ignored in `cargo test` and run with
//   cargo test --release --test preamp_benches_ngspice -- --ignored --test-threads 2
// after `signoff run signoff/preamp.toml`. STRIP_NETLIST may name another
// extracted netlist of the strip.

#[allow(dead_code)]
mod bench_run;

use mirrorkit::bench::preamp::{self, n1_devices};
use mirrorkit::calibrate::{self, Codes, Views};
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::process::Command;

/// The corner of the second methods: the kit's tt at 27 C and 1.8 V, or a run
/// folder's own header from STRIP_HEADER with STRIP_VDD and STRIP_TEMP
fn corner() -> (Option<PathBuf>, f64, f64) {
    match std::env::var("STRIP_HEADER") {
        Ok(path) => {
            let number = |key: &str| -> f64 {
                std::env::var(key)
                    .unwrap_or_else(|_| panic!("{key} goes with STRIP_HEADER"))
                    .parse()
                    .unwrap_or_else(|_| panic!("{key} is not a number"))
            };
            (Some(PathBuf::from(path)), number("STRIP_VDD"), number("STRIP_TEMP"))
        }
        Err(_) => (None, 1.8, 27.0),
    }
}

fn netlist() -> PathBuf {
    let path = std::env::var("STRIP_NETLIST")
        .map(PathBuf::from)
        .unwrap_or_else(|_| {
            PathBuf::from(env!("CARGO_MANIFEST_DIR"))
                .join("build/signoff/preamp/netlists/preamp.spice")
        });
    assert!(path.exists(), "no extracted strip at {}", path.display());
    path
}

/// A run folder at the corner of the second methods
fn views(name: &str) -> Views {
    let (header, vdd, temp) = corner();
    let folder = bench_run::run_dir_at(&format!("second_{name}"), "tt", vdd, temp as i32);
    if let Some(header) = header {
        std::fs::copy(&header, folder.join("header.spice")).unwrap();
    }
    Views {
        header: folder.join("header.spice"),
        netlist: netlist(),
        folder,
        vdd,
        temp,
    }
}

/// Figures of one bench through the product, as name to values
fn bench(name: &str) -> (BTreeMap<String, Vec<f64>>, Codes) {
    let views = views(&format!("bench_{name}"));
    let lines = preamp::run(name, &views, &mut std::io::sink()).unwrap();
    let mut figures: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for line in &lines {
        if let Some((key, value)) = line.split_once(" = ") {
            figures
                .entry(key.to_string())
                .or_default()
                .push(value.parse().unwrap());
        }
    }
    let codes = Codes {
        offset: figures["found_offset_code"][0] as u32,
        gain: figures["found_gain_code"][0] as u32,
    };
    (figures, codes)
}

/// Source lines of the bench at fixed codes
fn sources(codes: Codes) -> String {
    let deck = calibrate::deck(&views("sources"), "sources");
    let mut text = String::new();
    for line in deck
        .lines()
        .filter(|l| !l.starts_with('*') && !l.starts_with('.'))
    {
        let words: Vec<&str> = line.split_whitespace().collect();
        let level = |prefix: &str, code: u32| {
            let bit: u32 = words[0].trim_start_matches(prefix).parse().unwrap();
            if code >> bit & 1 == 1 {
                corner().1
            } else {
                0.0
            }
        };
        match words.first() {
            Some(name) if name.starts_with("vofs") => {
                text += &format!(
                    "{} {} 0 {}\n",
                    words[0],
                    words[1],
                    level("vofs", codes.offset)
                )
            }
            Some(name) if name.starts_with("vgain") => {
                text += &format!(
                    "{} {} 0 {}\n",
                    words[0],
                    words[1],
                    level("vgain", codes.gain)
                )
            }
            _ => text += &format!("{line}\n"),
        }
    }
    text
}

/// Runs a batch deck with the bench's sources and a control block, and returns
/// every "name = number" that it echoed
fn plain(name: &str, codes: Codes, control: &str) -> BTreeMap<String, f64> {
    let views = views(&format!("plain_{name}"));
    let deck = format!(
        "* plain deck {name}\n.include {}\n.include {}\n{}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n",
        views.header.display(),
        views.netlist.display(),
        sources(codes)
    );
    let path = views.folder.join(format!("{name}.sp"));
    std::fs::write(&path, deck).unwrap();
    let out = Command::new("ngspice")
        .arg("-b")
        .arg(&path)
        .current_dir(&views.folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .unwrap();
    let text =
        String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    std::fs::write(views.folder.join(format!("{name}.log")), &text).unwrap();
    assert!(
        calibrate::failure(&text.lines().map(String::from).collect::<Vec<_>>()).is_none(),
        "{text}"
    );
    let mut figures = BTreeMap::new();
    for line in text.lines() {
        if let Some(rest) = line.strip_prefix("fig ") {
            let (key, value) = rest.split_once(" = ").unwrap();
            figures.insert(key.trim().to_string(), value.trim().parse::<f64>().unwrap());
        }
    }
    figures
}

fn close(what: &str, first: f64, second: f64, tolerance: f64) {
    eprintln!("{what}: bench {first:.6}, second method {second:.6}");
    assert!(
        (first - second).abs() <= tolerance,
        "{what}: bench {first} against {second}, tolerance {tolerance}"
    );
}

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

#[test]
#[ignore]
fn offset_code_against_all_32_codes() {
    let (figures, codes) = bench("trim");
    let mut control = String::new();
    for code in 0..32u32 {
        for bit in 0..5 {
            let level = if code >> bit & 1 == 1 { corner().1 } else { 0.0 };
            control += &format!("alter vofs{bit} dc={level}\n");
        }
        control += &format!(
            "op\nlet i{code} = i(vout)\necho \"fig load{code} = $&i{code}\"\ndestroy all\n"
        );
    }
    let sweep = plain("sweep", codes, &control);
    let best = (0..32u32)
        .min_by(|a, b| {
            let (x, y) = (
                sweep[&format!("load{a}")].abs(),
                sweep[&format!("load{b}")].abs(),
            );
            x.partial_cmp(&y).unwrap()
        })
        .unwrap();
    for code in 0..32u32 {
        eprintln!(
            "code {code:>2}: {:.3} uA",
            1e6 * sweep[&format!("load{code}")]
        );
    }
    assert_eq!(codes.offset, best, "calibration against the sweep");
    close(
        "load at the code found, uA",
        figures["load_ua"][0],
        1e6 * sweep[&format!("load{best}")],
        0.01,
    );
}

#[test]
#[ignore]
fn ac_figures_against_meas() {
    let (figures, codes) = bench("ac");
    let control = "\
ac dec 200 1e5 3e9
let gdb = db(i(vout))
meas ac g1m find gdb at=1e6
let g3 = g1m - 3
meas ac bw when gdb=g3 fall=1
meas ac gmax max gdb from=1e6 to=3e9
meas ac zt find vm(out) at=1e6
let bw_mhz = bw / 1e6
let peak = gmax - g1m
let zt_kohm = zt / 1e3
echo \"fig gain_db = $&g1m\"
echo \"fig bw_mhz = $&bw_mhz\"
echo \"fig peaking_db = $&peak\"
echo \"fig zt_kohm = $&zt_kohm\"
";
    let second = plain("ac", codes, control);
    close(
        "gain at 1 MHz, dB",
        figures["gain_db"][0],
        second["gain_db"],
        0.01,
    );
    close(
        "bandwidth, MHz",
        figures["bw_mhz"][0],
        second["bw_mhz"],
        0.01 * second["bw_mhz"],
    );
    close(
        "peaking, dB",
        figures["peaking_db"][0],
        second["peaking_db"],
        0.05,
    );
    close(
        "transimpedance, kOhm",
        figures["zt_kohm"][0],
        second["zt_kohm"],
        0.001 * second["zt_kohm"],
    );
    // 50 Ohm times the current gain
    close(
        "transimpedance over 50 Ohm and the gain",
        figures["zt_kohm"][0],
        0.05 * 10f64.powf(figures["gain_db"][0] / 20.0),
        0.01 * figures["zt_kohm"][0],
    );
}

#[test]
#[ignore]
fn noise_against_its_own_spectrum() {
    let (figures, codes) = bench("noise");
    let control = "\
noise v(load,term) iin dec 20 1k 100meg
echo \"fig total_na = $&inoise_total\"
setplot previous
let density = inoise_spectrum
let band = real(frequency)
let n = length(band)
let power = 0
let k = 1
while k < n
  let power = power + 0.5 * (density[k]^2 + density[k-1]^2) * (band[k] - band[k-1])
  let k = k + 1
end
let rms = sqrt(power)
echo \"fig integrated_na = $&rms\"
";
    let second = plain("noise", codes, control);
    let total = 1e9 * second["total_na"];
    let integrated = 1e9 * second["integrated_na"];
    close(
        "noise against .noise in a plain deck, nA",
        figures["in_rms_na"][0],
        total,
        0.01 * total,
    );
    // the trapezoid on 20 points a decade reads a little high on a falling density
    close(
        "noise against its integrated spectrum, nA",
        total,
        integrated,
        0.03 * total,
    );
}

#[test]
#[ignore]
fn dc_figures_against_a_plain_operating_point() {
    let (figures, codes) = bench("dc");
    let stages = n1_devices(&std::fs::read_to_string(netlist()).unwrap()).unwrap();
    let text = std::fs::read_to_string(netlist()).unwrap().to_lowercase();
    // N1's current also flows through its cascode, from X (IN in stage 1) to D1
    let mut control =
        String::from("op\nlet idd = -i(vdda) - i(vddo)\necho \"fig idd_ma = $&idd\"\n");
    let mut least_through_cascodes = f64::MAX;
    let mut per_stage = Vec::new();
    for (k, _) in stages.iter().enumerate() {
        let d1 = format!("xstage{}_d1", k + 1);
        let cascodes: Vec<String> = text
            .lines()
            .filter(|l| {
                let w: Vec<&str> = l.split_whitespace().collect();
                w.len() > 5
                    && w[5] == "sky130_fd_pr__nfet_01v8_lvt"
                    && w[2] == "vcas"
                    && (w[1] == d1 || w[3] == d1)
            })
            .map(|l| l.split_whitespace().next().unwrap().to_string())
            .collect();
        assert!(!cascodes.is_empty(), "no cascode of stage {}", k + 1);
        let sum = cascodes
            .iter()
            .map(|c| format!("abs(@m.xdut.{c}.msky130_fd_pr__nfet_01v8_lvt[id])"))
            .collect::<Vec<_>>()
            .join(" + ");
        control += &format!("let c{k} = {sum}\necho \"fig cascode{k} = $&c{k}\"\n");
        per_stage.push(k);
    }
    let second = plain("dc", codes, &control);
    for k in per_stage {
        least_through_cascodes = least_through_cascodes.min(1e6 * second[&format!("cascode{k}")]);
    }
    close(
        "supply current, mA",
        figures["idd_ma"][0],
        1e3 * second["idd_ma"],
        1e-4,
    );
    close(
        "least N1 current through the cascodes, uA",
        figures["n1_min_ua"][0],
        least_through_cascodes,
        0.01,
    );
}

#[test]
#[ignore]
fn psrr_against_a_plain_deck() {
    let (figures, codes) = bench("psrr");
    let control = "\
alter iin acmag=0
alter vdda acmag=1
alter vddo acmag=1
ac lin 1 1e6 1e6
let psrr = -db(v(out))
echo \"fig psrr_db = $&psrr\"
";
    let second = plain("psrr", codes, control);
    close("psrr, dB", figures["psrr_db"][0], second["psrr_db"], 0.01);
}

#[test]
#[ignore]
fn held_gain_against_decks_at_the_held_codes() {
    let (figures, codes) = bench("ac");
    for (k, temp) in preamp::HELD_TEMPS.iter().enumerate() {
        let control = format!(
            "option temp={temp}\nac lin 1 1e6 1e6\nlet g = db(i(vout))\necho \"fig gain_db = $&g\"\n"
        );
        let second = plain(&format!("held{k}"), codes, &control);
        close(
            &format!("held gain at {temp} C, dB"),
            figures["held_gain_db"][k],
            second["gain_db"],
            0.01,
        );
    }
}

#[test]
#[ignore]
fn step_figures_against_meas() {
    let (figures, codes) = bench("step");
    let control = format!(
        "alter @iin[pulse] = [ 0 1e-6 {start:e} 100e-12 100e-12 1 2 ]
tran 10e-12 {stop:e}
meas tran before find i(vout) at={before:e}
meas tran after find i(vout) at={stop:e}
meas tran low min i(vout) from={start:e} to={stop:e}
meas tran high max i(vout) from={start:e} to={stop:e}
echo \"fig before = $&before\"
echo \"fig after = $&after\"
echo \"fig low = $&low\"
echo \"fig high = $&high\"
",
        start = preamp::STEP_START,
        stop = preamp::STEP_STOP,
        before = preamp::STEP_START - 10e-12
    );
    let second = plain("step", codes, &control);
    let swing = second["after"] - second["before"];
    // the output falls, as the five stages invert
    let beyond = if swing < 0.0 {
        second["low"]
    } else {
        second["high"]
    };
    let overshoot = 100.0 * ((beyond - second["before"]) / swing - 1.0);
    close("overshoot, %", figures["overshoot_pct"][0], overshoot, 0.2);
}
