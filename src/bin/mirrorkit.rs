// ============================================================================
// mirrorkit.rs           Command line of the library
// ============================================================================

use mirrorkit::geometry::um;
use mirrorkit::primitives::{cascode, mirror, pair};
use mirrorkit::sky130::Device;
use mirrorkit::{Cell, Result};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: mirrorkit build [--out DIR] | mirrorkit cells | \
mirrorkit mirror NAME --device D --w UM --l UM [--fingers N] --ratio A:B [--out DIR] | \
mirrorkit cascode NAME --device D --w UM --l UM [--cw UM --cl UM] [--fingers N] --ratio A:B [--out DIR] | \
mirrorkit pair NAME --device D --w UM --l UM [--fingers N] [--out DIR] | mirrorkit ratio CELL [--netlist FILE] | \
mirrorkit weights CELL [--netlist FILE] | mirrorkit check-layout GDS | \
mirrorkit calibrate | mirrorkit bench trim|ac|dc|noise|psrr|step | \
mirrorkit equations (--gm S | --kp A/V2, half of SPICE KP) --cgs F --cdb F [--w UM (10)] [--l UM (1)] \
[--ids A (50e-6)] [--w-n4a UM (30)] [--w-n1 UM (10)] [--ct F (0.5e-12)] [--rl OHM (50)] [--stages N (5)] \
[--bandwidth HZ (100e6)] [--temp K (300.15)] [--idark A (1e-9)] [--igate A (1e-12)]";

/// Reads "--key value" pairs, refusing unknown keys and missing values
fn options<'a>(
    args: &'a [String],
    known: &[&str],
) -> std::result::Result<Vec<(&'a str, &'a str)>, String> {
    let mut pairs = Vec::new();
    let mut rest = args.iter();
    while let Some(key) = rest.next() {
        if !known.contains(&key.as_str()) {
            return Err(format!("unknown argument {key}; {USAGE}"));
        }
        let value = rest.next().ok_or(format!("{key} needs a value"))?;
        pairs.push((key.as_str(), value.as_str()));
    }
    Ok(pairs)
}

fn number(key: &str, value: &str) -> std::result::Result<f64, String> {
    value
        .parse::<f64>()
        .map_err(|_| format!("parameter {key}: '{value}' is not a number"))
}

fn count(key: &str, value: &str) -> std::result::Result<usize, String> {
    value
        .parse::<usize>()
        .map_err(|_| format!("parameter {key}: '{value}' is not a whole number"))
}

/// Parameters of one primitive given on the command line
struct Params {
    name: String,
    device: Option<Device>,
    width: Option<i64>,
    length: Option<i64>,
    cascode_width: Option<i64>,
    cascode_length: Option<i64>,
    fingers: usize,
    ratio: Option<(usize, usize)>,
    out: PathBuf,
}

impl Params {
    fn parse(args: &[String], known: &[&str]) -> std::result::Result<Params, String> {
        let name = args.first().filter(|n| !n.starts_with("--")).ok_or(USAGE)?;
        let mut params = Params {
            name: name.clone(),
            device: None,
            width: None,
            length: None,
            cascode_width: None,
            cascode_length: None,
            fingers: 1,
            ratio: None,
            out: PathBuf::from("build"),
        };
        let size = |key: &str, value: &str| -> std::result::Result<i64, String> {
            um(key, number(key, value)?).map_err(|e| e.to_string())
        };
        for (key, value) in options(&args[1..], known)? {
            match key {
                "--device" => {
                    params.device = Some(Device::from_name(value).map_err(|e| e.to_string())?)
                }
                "--w" => params.width = Some(size("w", value)?),
                "--l" => params.length = Some(size("l", value)?),
                "--cw" => params.cascode_width = Some(size("cascode w", value)?),
                "--cl" => params.cascode_length = Some(size("cascode l", value)?),
                "--fingers" => params.fingers = count("fingers", value)?,
                "--ratio" => {
                    let (a, b) = value
                        .split_once(':')
                        .ok_or(format!("parameter ratio: '{value}' is not A:B"))?;
                    params.ratio = Some((count("ratio", a)?, count("ratio", b)?));
                }
                _ => params.out = PathBuf::from(value),
            }
        }
        Ok(params)
    }

    fn device(&self) -> std::result::Result<Device, String> {
        self.device.ok_or("parameter device: missing".to_string())
    }

    fn unit(&self) -> std::result::Result<(i64, i64), String> {
        Ok((
            self.width.ok_or("parameter w: missing")?,
            self.length.ok_or("parameter l: missing")?,
        ))
    }

    fn ratio(&self) -> std::result::Result<(usize, usize), String> {
        self.ratio.ok_or("parameter ratio: missing".to_string())
    }
}

/// One primitive from the command line, written only when it builds
fn primitive_command(kind: &str, args: &[String]) -> std::result::Result<(), String> {
    let common = ["--device", "--w", "--l", "--fingers", "--out"];
    let cell = match kind {
        "mirror" => {
            let params = Params::parse(args, &[&common[..], &["--ratio"]].concat())?;
            let (width, length) = params.unit()?;
            let (input, output) = params.ratio()?;
            let cell = mirror::Mirror::new(&params.name, params.device()?)
                .unit(width, length)
                .fingers(params.fingers)
                .ratio(input, output)
                .build();
            (params, cell)
        }
        "cascode" => {
            let params =
                Params::parse(args, &[&common[..], &["--ratio", "--cw", "--cl"]].concat())?;
            let (width, length) = params.unit()?;
            let (input, output) = params.ratio()?;
            let cell = cascode::CascodeMirror::new(&params.name, params.device()?)
                .unit(width, length)
                .cascode_unit(
                    params.cascode_width.unwrap_or(width),
                    params.cascode_length.unwrap_or(length),
                )
                .fingers(params.fingers)
                .ratio(input, output)
                .build();
            (params, cell)
        }
        _ => {
            let params = Params::parse(args, &common)?;
            let (width, length) = params.unit()?;
            let cell = pair::MatchedPair::new(&params.name, params.device()?)
                .unit(width, length)
                .fingers(params.fingers)
                .build();
            (params, cell)
        }
    };
    let (params, cell) = cell;
    let cell = cell.map_err(|e| e.to_string())?;
    let written = mirrorkit::write::write_all(&[cell], &params.out).map_err(|e| e.to_string())?;
    println!(
        "mirrorkit: wrote {} views of {} into {}",
        written.len(),
        params.name,
        params.out.display()
    );
    Ok(())
}

// ============================================================================
// Equations
// ============================================================================

/// Defaults of `mirrorkit equations`, as listed in USAGE
const EQUATION_DEFAULTS: [(&str, f64); 11] = [
    ("--w", 10.0),
    ("--l", 1.0),
    ("--ids", 50e-6),
    ("--w-n4a", 30.0),
    ("--w-n1", 10.0),
    ("--ct", 0.5e-12),
    ("--rl", 50.0),
    ("--bandwidth", 100e6),
    ("--temp", 300.15),
    ("--idark", 1e-9),
    ("--igate", 1e-12),
];

/// Scaleable Preamplifier Eq. 1, 2, 5, 7, 8 and 9 for one set of device values
fn equations_command(args: &[String]) -> std::result::Result<(), String> {
    use mirrorkit::equations as eq;
    let mut known = vec!["--kp", "--gm", "--cgs", "--cdb", "--stages"];
    known.extend(EQUATION_DEFAULTS.iter().map(|(key, _)| *key));
    let mut given = std::collections::HashMap::new();
    let mut stages = None;
    for (key, value) in options(args, &known)? {
        let name = key.trim_start_matches("--");
        if key == "--stages" {
            let n = count(name, value)?;
            stages =
                Some(u32::try_from(n).map_err(|_| format!("parameter stages: {n} is too many"))?);
        } else {
            given.insert(key, number(name, value)?);
        }
    }
    let value = |key: &str| -> std::result::Result<f64, String> {
        given
            .get(key)
            .or_else(|| {
                EQUATION_DEFAULTS
                    .iter()
                    .find(|(name, _)| *name == key)
                    .map(|(_, default)| default)
            })
            .copied()
            .ok_or(format!(
                "parameter {}: missing",
                key.trim_start_matches("--")
            ))
    };
    let stages = stages.unwrap_or(eq::PAPER_STAGES);
    let micron = 1e-6;

    // gm given or from KP
    let gm = match (given.get("--gm"), given.get("--kp")) {
        (Some(gm), None) => *gm,
        (None, Some(kp)) => eq::transconductance(
            *kp,
            value("--w")? * micron,
            value("--l")? * micron,
            value("--ids")?,
        )
        .map_err(|e| e.to_string())?,
        (Some(_), Some(_)) => return Err("parameter gm: give --gm or --kp, not both".into()),
        (None, None) => return Err("parameter gm: missing, give --gm or --kp".into()),
    };

    let text = |e: mirrorkit::Error| e.to_string();
    let gain =
        eq::current_gain(value("--w-n4a")? * micron, value("--w-n1")? * micron).map_err(text)?;
    let r_in = eq::input_resistance(gm).map_err(text)?;
    let bw_stage = eq::stage_bandwidth(gm, value("--cgs")?, value("--cdb")?).map_err(text)?;
    let bw_stage_hz = eq::hertz(bw_stage).map_err(text)?;
    let shrink = eq::shrink(stages).map_err(text)?;
    let bw_cascade_hz = eq::cascade_bandwidth(bw_stage_hz, stages).map_err(text)?;
    let a_r = eq::transimpedance(gain, stages, value("--rl")?).map_err(text)?;
    let noise = eq::input_noise(&eq::NoiseInputs {
        dark_current: value("--idark")?,
        gate_current: value("--igate")?,
        gm,
        total_capacitance: value("--ct")?,
        bandwidth: value("--bandwidth")?,
        temperature: value("--temp")?,
    })
    .map_err(text)?;

    let lines = [
        ("a_i", format!("{gain:.4}"), "A/A"),
        ("gm", format!("{gm:.4e}"), "S"),
        ("r_in", format!("{r_in:.4e}"), "Ohm"),
        ("bw_stage", format!("{bw_stage:.4e}"), "rad/s"),
        ("bw_stage_hz", format!("{bw_stage_hz:.4e}"), "Hz"),
        ("shrink", format!("{shrink:.4}"), "1"),
        ("bw_cascade_hz", format!("{bw_cascade_hz:.4e}"), "Hz"),
        ("a_r", format!("{a_r:.4e}"), "Ohm"),
        ("noise_dark", format!("{:.4e}", noise.dark), "A^2"),
        ("noise_gate", format!("{:.4e}", noise.gate), "A^2"),
        ("noise_thermal", format!("{:.4e}", noise.thermal), "A^2"),
        (
            "noise_capacitance",
            format!("{:.4e}", noise.capacitance),
            "A^2",
        ),
        ("noise_total", format!("{:.4e}", noise.total()), "A^2"),
        ("noise_rms", format!("{:.4e}", noise.rms()), "A"),
    ];
    for (name, number, unit) in lines {
        println!("{name} = {number} {unit}");
    }
    Ok(())
}

// ============================================================================
// Benches run by signoff
// ============================================================================

/// Files of a bench command: signoff's header, extracted view and run folder, and the own netlist
struct BenchFiles {
    header: PathBuf,
    extracted: PathBuf,
    netlist: PathBuf,
    run_dir: PathBuf,
}

/// Reads `CELL [--netlist FILE]`; the netlist defaults to build/spice/CELL.spice
fn bench_args(args: &[String]) -> std::result::Result<(&str, PathBuf), String> {
    let name = args.first().ok_or(USAGE)?;
    let mut netlist = PathBuf::from(format!("build/spice/{name}.spice"));
    let mut rest = args[1..].iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--netlist" => netlist = PathBuf::from(rest.next().ok_or("--netlist needs a file")?),
            other => return Err(format!("unknown argument {other}; {USAGE}")),
        }
    }
    Ok((name, netlist))
}

/// The files that signoff names in SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR
impl BenchFiles {
    fn views(&self) -> mirrorkit::bench::Views<'_> {
        mirrorkit::bench::Views {
            header: &self.header,
            extracted: &self.extracted,
            netlist: &self.netlist,
            run_dir: &self.run_dir,
        }
    }
}

fn bench_files(netlist: PathBuf) -> std::result::Result<BenchFiles, String> {
    let env = |key: &str| std::env::var(key).map_err(|_| format!("{key} is not set"));
    Ok(BenchFiles {
        header: PathBuf::from(env("SIGNOFF_HEADER")?),
        extracted: PathBuf::from(env("SIGNOFF_NETLIST")?),
        netlist,
        run_dir: PathBuf::from(env("SIGNOFF_DIR")?),
    })
}

// ============================================================================
// Layout check
// ============================================================================

/// Rails apart and the guard ring closed on VSSA, one line for each failure
fn check_layout_command(args: &[String]) -> std::result::Result<(), String> {
    let [path] = args else {
        return Err(USAGE.to_string());
    };
    let report = mirrorkit::check::check_layout(Path::new(path)).map_err(|e| e.to_string())?;
    if !report.passed() {
        return Err(report.failures.join("\n"));
    }
    println!("mirrorkit: check-layout passed on {}", report.summary);
    Ok(())
}

fn project_cells() -> Result<Vec<Cell>> {
    let mut cells = mirrorkit::primitives::project_cells()?;
    cells.extend(mirrorkit::preamp::cells()?);
    Ok(cells)
}

fn run(args: &[String]) -> std::result::Result<(), String> {
    match args.first().map(String::as_str) {
        Some("build") => {
            let mut out = PathBuf::from("build");
            let mut rest = args[1..].iter();
            while let Some(arg) = rest.next() {
                match arg.as_str() {
                    "--out" => out = PathBuf::from(rest.next().ok_or("--out needs a folder")?),
                    other => return Err(format!("unknown argument {other}; {USAGE}")),
                }
            }
            let cells = project_cells().map_err(|e| e.to_string())?;
            let written = mirrorkit::write::write_all(&cells, &out).map_err(|e| e.to_string())?;
            println!(
                "mirrorkit: wrote {} views of {} cells into {}",
                written.len(),
                cells.len(),
                out.display()
            );
            Ok(())
        }
        Some("cells") => {
            let cells = project_cells().map_err(|e| e.to_string())?;
            println!(
                "{:<24} {:>10} {:>10} {:>12}",
                "cell", "width_um", "height_um", "area_um2"
            );
            for cell in &cells {
                let b = cell.boundary.ok_or("a cell has no boundary")?;
                println!(
                    "{:<24} {:>10.3} {:>10.3} {:>12.2}",
                    cell.name,
                    b.width() as f64 / 1e3,
                    b.height() as f64 / 1e3,
                    b.area() as f64 / 1e6
                );
            }
            Ok(())
        }
        Some(kind @ ("mirror" | "cascode" | "pair")) => primitive_command(kind, &args[1..]),
        Some("ratio") => {
            let (name, netlist) = bench_args(&args[1..])?;
            let target = mirrorkit::bench::targets::ratio_target(name)
                .ok_or(format!("no mirror named {name}"))?;
            let files = bench_files(netlist)?;
            let ratio =
                mirrorkit::bench::run(&target, &files.views()).map_err(|e| e.to_string())?;
            println!("ratio_extracted = {:.6}", ratio.extracted);
            println!("ratio_netlist = {:.6}", ratio.netlist);
            println!("error_pct = {:.4}", ratio.error_pct);
            println!("vgs_v = {:.4}", ratio.vgs);
            if let Some(vds) = ratio.vds_mid {
                println!("vds_mid_v = {vds:.4}");
            }
            Ok(())
        }
        Some("calibrate") => {
            let views = mirrorkit::calibrate::Views::from_env().map_err(|e| e.to_string())?;
            let mut session =
                mirrorkit::calibrate::start(&views, "calibrate", "preamp calibration")
                    .map_err(|e| e.to_string())?;
            let mut progress = std::io::stdout();
            let found =
                mirrorkit::calibrate::Calibrator::new(&mut session, views.vdd, &mut progress)
                    .run()
                    .map_err(|e| e.to_string())?;
            for line in found.figures() {
                println!("{line}");
            }
            match found.unmet {
                Some(reason) => Err(format!("calibration: {reason}")),
                None => Ok(()),
            }
        }
        Some("bench") => {
            let [_, name] = args else {
                return Err(USAGE.to_string());
            };
            let views = mirrorkit::calibrate::Views::from_env().map_err(|e| e.to_string())?;
            let mut progress = std::io::stdout();
            let lines = mirrorkit::bench::preamp::run(name, &views, &mut progress)
                .map_err(|e| e.to_string())?;
            for line in lines {
                println!("{line}");
            }
            Ok(())
        }
        Some("weights") => {
            let (name, netlist) = bench_args(&args[1..])?;
            let target = mirrorkit::bench::targets::weights_target(name)
                .ok_or(format!("no unit array named {name}"))?;
            let files = bench_files(netlist)?;
            let weights = mirrorkit::bench::weights::run(&target, &files.views())
                .map_err(|e| e.to_string())?;
            for line in mirrorkit::bench::weights::report(&weights) {
                println!("{line}");
            }
            Ok(())
        }
        Some("equations") => equations_command(&args[1..]),
        Some("check-layout") => check_layout_command(&args[1..]),
        Some("strip") => strip_command(),
        _ => Err(USAGE.to_string()),
    }
}

/// Floorplan and rail table of the strip
fn strip_command() -> std::result::Result<(), String> {
    let (block, placements) = mirrorkit::preamp::block::build().map_err(|e| e.to_string())?;
    println!(
        "{:<10} {:<16} {:>9} {:>9} {:>9} {:>9} {:>10}",
        "instance", "cell", "x_um", "y_um", "width_um", "height_um", "area_um2"
    );
    for p in &placements {
        println!(
            "{:<10} {:<16} {:>9.3} {:>9.3} {:>9.3} {:>9.3} {:>10.1}",
            p.instance,
            p.cell,
            p.at.x0 as f64 / 1e3,
            p.at.y0 as f64 / 1e3,
            p.at.width() as f64 / 1e3,
            p.at.height() as f64 / 1e3,
            p.at.area() as f64 / 1e6
        );
    }
    let boundary = block.boundary.ok_or("the strip has no boundary")?;
    println!(
        "{:<10} {:<16} {:>9.3} {:>9.3} {:>9.3} {:>9.3} {:>10.1}",
        "strip",
        block.name,
        0.0,
        0.0,
        boundary.width() as f64 / 1e3,
        boundary.height() as f64 / 1e3,
        boundary.area() as f64 / 1e6
    );
    println!();
    println!(
        "{:<6} {:>10} {:>9} {:>8} {:>11} {:>8} {:<10}",
        "rail", "length_um", "width_um", "ohm", "current_ua", "drop_mv", "worst"
    );
    for row in mirrorkit::preamp::rails::table(&block, &placements).map_err(|e| e.to_string())? {
        println!(
            "{:<6} {:>10.1} {:>9.2} {:>8.3} {:>11.1} {:>8.3} {:<10}",
            row.net,
            row.length_um,
            row.width_um,
            row.resistance_ohm,
            row.current_ua,
            row.drop_mv,
            row.worst
        );
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            for line in message.lines() {
                eprintln!("mirrorkit: {line}");
            }
            ExitCode::FAILURE
        }
    }
}
