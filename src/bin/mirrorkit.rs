// ============================================================================
// mirrorkit.rs           Command line of the library
// ============================================================================

use mirrorkit::geometry::um;
use mirrorkit::primitives::mirror;
use mirrorkit::sky130::Device;
use mirrorkit::{Cell, Result};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: mirrorkit build [--out DIR] | mirrorkit cells | \
mirrorkit mirror NAME --device D --w UM --l UM --fingers N --ratio A:B [--out DIR] | mirrorkit ratio CELL [--netlist FILE]";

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

/// One mirror from the command line, written only when it builds
fn mirror_command(args: &[String]) -> std::result::Result<(), String> {
    let name = args.first().filter(|n| !n.starts_with("--")).ok_or(USAGE)?;
    let mut device = None;
    let (mut width, mut length, mut fingers, mut ratio) = (None, None, 1, None);
    let mut out = PathBuf::from("build");
    for (key, value) in options(
        &args[1..],
        &["--device", "--w", "--l", "--fingers", "--ratio", "--out"],
    )? {
        match key {
            "--device" => device = Some(Device::from_name(value).map_err(|e| e.to_string())?),
            "--w" => width = Some(um("w", number("w", value)?).map_err(|e| e.to_string())?),
            "--l" => length = Some(um("l", number("l", value)?).map_err(|e| e.to_string())?),
            "--fingers" => fingers = count("fingers", value)?,
            "--ratio" => {
                let (a, b) = value
                    .split_once(':')
                    .ok_or(format!("parameter ratio: '{value}' is not A:B"))?;
                ratio = Some((count("ratio", a)?, count("ratio", b)?));
            }
            _ => out = PathBuf::from(value),
        }
    }
    let device = device.ok_or("parameter device: missing")?;
    let (input, output) = ratio.ok_or("parameter ratio: missing")?;
    let mirror = mirror::Mirror::new(name, device)
        .unit(
            width.ok_or("parameter w: missing")?,
            length.ok_or("parameter l: missing")?,
        )
        .fingers(fingers)
        .ratio(input, output);
    let cell = mirror.build().map_err(|e| e.to_string())?;
    let written = mirrorkit::write::write_all(&[cell], &out).map_err(|e| e.to_string())?;
    println!(
        "mirrorkit: wrote {} views of {name} into {}",
        written.len(),
        out.display()
    );
    Ok(())
}

/// Every cell of the project, or the first error
fn project_cells() -> Result<Vec<Cell>> {
    mirror::cells().iter().map(|m| m.build()).collect()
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
        Some("mirror") => mirror_command(&args[1..]),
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
            let cells = mirror::cells();
            let mirror = cells
                .iter()
                .find(|m| &m.name == name)
                .ok_or(format!("no mirror named {name}"))?;
            let env = |key: &str| std::env::var(key).map_err(|_| format!("{key} is not set"));
            let header = PathBuf::from(env("SIGNOFF_HEADER")?);
            let extracted = PathBuf::from(env("SIGNOFF_NETLIST")?);
            let run_dir = PathBuf::from(env("SIGNOFF_DIR")?);
            let ratio = mirrorkit::bench::run(mirror, &header, &extracted, &netlist, &run_dir)
                .map_err(|e| e.to_string())?;
            println!("ratio_extracted = {:.6}", ratio.extracted);
            println!("ratio_netlist = {:.6}", ratio.netlist);
            println!("error_pct = {:.4}", ratio.error_pct);
            println!("vgs_v = {:.4}", ratio.vgs);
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
