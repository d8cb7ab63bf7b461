// ============================================================================
// mirrorkit.rs           Command line of the library
// ============================================================================

use mirrorkit::geometry::um;
use mirrorkit::primitives::{cascode, mirror, pair};
use mirrorkit::sky130::Device;
use mirrorkit::{Cell, Result};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: mirrorkit build [--out DIR] | mirrorkit cells | \
mirrorkit mirror NAME --device D --w UM --l UM [--fingers N] --ratio A:B [--out DIR] | \
mirrorkit cascode NAME --device D --w UM --l UM [--cw UM --cl UM] [--fingers N] --ratio A:B [--out DIR] | \
mirrorkit pair NAME --device D --w UM --l UM [--fingers N] [--out DIR] | mirrorkit ratio CELL [--netlist FILE]";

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

fn project_cells() -> Result<Vec<Cell>> {
    mirrorkit::primitives::project_cells()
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
            let name = args.get(1).ok_or(USAGE)?;
            let mut netlist = PathBuf::from(format!("build/spice/{name}.spice"));
            let mut rest = args[2..].iter();
            while let Some(arg) = rest.next() {
                match arg.as_str() {
                    "--netlist" => {
                        netlist = PathBuf::from(rest.next().ok_or("--netlist needs a file")?)
                    }
                    other => return Err(format!("unknown argument {other}; {USAGE}")),
                }
            }
            let target = mirrorkit::primitives::ratio_target(name)
                .ok_or(format!("no mirror named {name}"))?;
            let env = |key: &str| std::env::var(key).map_err(|_| format!("{key} is not set"));
            let header = PathBuf::from(env("SIGNOFF_HEADER")?);
            let extracted = PathBuf::from(env("SIGNOFF_NETLIST")?);
            let run_dir = PathBuf::from(env("SIGNOFF_DIR")?);
            let ratio = mirrorkit::bench::run(&target, &header, &extracted, &netlist, &run_dir)
                .map_err(|e| e.to_string())?;
            println!("ratio_extracted = {:.6}", ratio.extracted);
            println!("ratio_netlist = {:.6}", ratio.netlist);
            println!("error_pct = {:.4}", ratio.error_pct);
            println!("vgs_v = {:.4}", ratio.vgs);
            if let Some(vds) = ratio.vds_mid {
                println!("vds_mid_v = {vds:.4}");
            }
            Ok(())
        }
        _ => Err(USAGE.to_string()),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("mirrorkit: {message}");
            ExitCode::FAILURE
        }
    }
}
