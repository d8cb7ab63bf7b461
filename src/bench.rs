// ============================================================================
// bench.rs               Extracted-against-netlist benches and their runner
// ============================================================================

pub mod eye;
pub mod preamp;
pub mod targets;
pub mod weights;

use crate::error::{Error, Result};
use crate::sky130::Polarity;
use std::path::Path;
use std::process::Command;

/// Current into each input unit, A
pub const UNIT_CURRENT: f64 = 10e-6;
/// CAS sits this far beyond IN, away from the supply, so that the mirror devices keep their drains in saturation, V.
/// Where that would leave the rails, CAS is held at the rail.
pub const CASCODE_HEADROOM: f64 = 0.4;

/// What the bench needs to know of a mirror cell
#[derive(Debug, Clone)]
pub struct Target {
    pub name: String,
    pub polarity: Polarity,
    pub ratio: (usize, usize),
    pub cascode: bool,
}

impl Target {
    pub fn supply(&self) -> &'static str {
        match self.polarity {
            Polarity::N => "VSS",
            Polarity::P => "VDD",
        }
    }
}

/// The figures that the ratio bench prints
#[derive(Debug, Clone, PartialEq)]
pub struct Ratio {
    pub extracted: f64,
    pub netlist: f64,
    pub error_pct: f64,
    /// Gate-source voltage of the input side in the extracted view, V
    pub vgs: f64,
    /// Drain-source voltage of the input mirror device under its cascode, in the netlist view, V
    pub vds_mid: Option<f64>,
}

/// 100 (extracted / netlist - 1), refusing a ratio that is not a finite positive number
pub fn error_pct(extracted: f64, netlist: f64) -> Result<f64> {
    relative_error_pct(
        ("ratio_extracted", extracted),
        ("ratio_netlist", netlist),
        "ratio",
    )
}

/// 100 (extracted / netlist - 1) of two named figures, refusing one that is not a finite positive number
pub fn relative_error_pct(
    extracted: (&str, f64),
    netlist: (&str, f64),
    quantity: &str,
) -> Result<f64> {
    for (name, value) in [extracted, netlist] {
        if !value.is_finite() || value <= 0.0 {
            return Err(Error::parameter(
                name,
                format!("{value} is not a positive {quantity}"),
            ));
        }
    }
    Ok(100.0 * (extracted.1 / netlist.1 - 1.0))
}

/// Renames the netlist's top subcircuit so that it can share a deck with the extracted one
pub fn rename_subckt(netlist: &str, cell: &str, new_name: &str) -> Result<String> {
    let header = format!(".subckt {cell} ");
    let mut found = 0;
    let renamed: Vec<String> = netlist
        .lines()
        .map(|line| {
            if line
                .to_ascii_lowercase()
                .starts_with(&header.to_ascii_lowercase())
            {
                found += 1;
                format!(".subckt {new_name} {}", &line[header.len()..])
            } else {
                line.to_string()
            }
        })
        .collect();
    if found != 1 {
        return Err(Error::parameter(
            "netlist",
            format!("{found} definitions of {cell}, expected one"),
        ));
    }
    Ok(renamed.join("\n") + "\n")
}

/// The deck: both views of the cell, each fed from its own input source with the output held at the input's voltage
pub fn deck(mirror: &Target, header: &Path) -> String {
    let (input_units, output_units) = mirror.ratio;
    let current = UNIT_CURRENT * input_units as f64;
    let supply = mirror.supply();
    let mut text = format!(
        "* ratio bench {} {}:{}\n",
        mirror.name, input_units, output_units
    );
    text.push_str(&format!(".include \"{}\"\n", header.display()));
    text.push_str(".include \"extracted.spice\"\n.include \"netlist.spice\"\n\n");
    text.push_str("* supply\nvsupply sup 0 {vdd}\n\n");
    for view in ["extracted", "netlist"] {
        let cell = if view == "extracted" {
            mirror.name.clone()
        } else {
            format!("{}_netlist", mirror.name)
        };
        let rail = if supply == "VSS" { "0" } else { "sup" };
        text.push_str(&format!("* {view}\n"));
        match mirror.polarity {
            Polarity::N => {
                text.push_str(&format!("iin_{view} sup in_{view} {current:e}\n"));
                text.push_str(&format!("eout_{view} hold_{view} 0 in_{view} 0 1\n"));
                text.push_str(&format!("vout_{view} hold_{view} out_{view} 0\n"));
            }
            Polarity::P => {
                text.push_str(&format!("iin_{view} in_{view} 0 {current:e}\n"));
                text.push_str(&format!("eout_{view} hold_{view} 0 in_{view} 0 1\n"));
                text.push_str(&format!("vout_{view} out_{view} hold_{view} 0\n"));
            }
        }
        if mirror.cascode {
            // a real bias cannot leave the rails, so CAS is held inside them
            let bias = match mirror.polarity {
                Polarity::N => format!("min(v(in_{view}) + {CASCODE_HEADROOM}, v(sup))"),
                Polarity::P => format!("max(v(in_{view}) - {CASCODE_HEADROOM}, 0)"),
            };
            text.push_str(&format!("bcas_{view} cas_{view} 0 v = {bias}\n"));
            text.push_str(&format!(
                "x{view} in_{view} out_{view} cas_{view} {rail} {cell}\n\n"
            ));
        } else {
            text.push_str(&format!("x{view} in_{view} out_{view} {rail} {cell}\n\n"));
        }
    }
    let rail = if supply == "VSS" { "0" } else { "v(sup)" };
    text.push_str(".control\nop\n");
    text.push_str(&format!("let vgs_v = abs(v(in_extracted) - {rail})\n"));
    text.push_str(&format!(
        "let ratio_extracted = i(vout_extracted) / {current:e}\n"
    ));
    text.push_str(&format!(
        "let ratio_netlist = i(vout_netlist) / {current:e}\n"
    ));
    text.push_str(
        "echo \"ratio_extracted = $&ratio_extracted\"\necho \"ratio_netlist = $&ratio_netlist\"\n",
    );
    text.push_str("echo \"vgs_v = $&vgs_v\"\n");
    if mirror.cascode {
        text.push_str(&format!(
            "let vds_mid_v = abs(v(xnetlist.mid_in) - {rail})\necho \"vds_mid_v = $&vds_mid_v\"\n"
        ));
    }
    text.push_str(".endc\n.end\n");
    text
}

/// Reads one "name = number" figure from ngspice's output, failing when it is missing, repeated or garbled
pub fn figure(output: &str, name: &str) -> Result<f64> {
    let prefix = format!("{name} = ");
    let values: Vec<&str> = output
        .lines()
        .filter_map(|l| l.trim().strip_prefix(&prefix))
        .collect();
    match values.as_slice() {
        [value] => value
            .trim()
            .parse::<f64>()
            .map_err(|_| Error::parameter(name, format!("'{}' is not a number", value.trim()))),
        [] => Err(Error::parameter(
            name,
            "missing from the simulator's output",
        )),
        _ => Err(Error::parameter(name, "printed more than once")),
    }
}

/// The bench's figures; a cascode's bench must also print vds_mid_v
pub fn parse(output: &str, cascode: bool) -> Result<Ratio> {
    let extracted = figure(output, "ratio_extracted")?;
    let netlist = figure(output, "ratio_netlist")?;
    let vgs = figure(output, "vgs_v")?;
    let vds_mid = if cascode {
        Some(figure(output, "vds_mid_v")?)
    } else {
        None
    };
    Ok(Ratio {
        extracted,
        netlist,
        error_pct: error_pct(extracted, netlist)?,
        vgs,
        vds_mid,
    })
}

/// The files of one bench run: signoff's header for the corner, both views of the cell and the run folder
#[derive(Debug, Clone, Copy)]
pub struct Views<'a> {
    pub header: &'a Path,
    pub extracted: &'a Path,
    pub netlist: &'a Path,
    pub run_dir: &'a Path,
}

/// Copies both views into the run folder, the netlist's subcircuit renamed to CELL_netlist, writes
/// the deck as STEM.sp and runs ngspice there on one thread. Returns the log, or an error when
/// ngspice fails or its log reports one.
pub fn simulate(
    cell: &str,
    stem: &str,
    views: &Views,
    deck: impl FnOnce(&Path) -> String,
) -> Result<String> {
    let read = |path: &Path| {
        std::fs::read_to_string(path).map_err(|e| Error::Io(format!("{}: {e}", path.display())))
    };
    let extracted_text = read(views.extracted)?;
    let own = rename_subckt(&read(views.netlist)?, cell, &format!("{cell}_netlist"))?;
    read(views.header)?;
    std::fs::create_dir_all(views.run_dir)?;
    std::fs::write(views.run_dir.join("extracted.spice"), extracted_text)?;
    std::fs::write(views.run_dir.join("netlist.spice"), own)?;
    let header = std::fs::canonicalize(views.header)?;
    let deck_file = format!("{stem}.sp");
    let log_file = format!("{stem}.log");
    std::fs::write(views.run_dir.join(&deck_file), deck(&header))?;

    let result = Command::new("ngspice")
        .args(["-b", "-o", &log_file, &deck_file])
        .current_dir(views.run_dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| Error::Io(format!("ngspice did not start: {e}")))?;
    let log = std::fs::read_to_string(views.run_dir.join(&log_file)).unwrap_or_default();
    if !result.status.success() {
        return Err(Error::Io(format!(
            "ngspice failed ({}); see {}",
            result.status,
            views.run_dir.join(&log_file).display()
        )));
    }
    for line in log.lines() {
        let lower = line.to_ascii_lowercase();
        if lower.contains("error") || lower.contains("no such vector") || lower.contains("singular")
        {
            return Err(Error::Io(format!("ngspice: {}", line.trim())));
        }
    }
    Ok(log)
}

/// Runs the ratio bench in `run_dir` on the extracted netlist and the project's netlist of the cell
pub fn run(mirror: &Target, views: &Views) -> Result<Ratio> {
    let log = simulate(&mirror.name, "ratio", views, |header| deck(mirror, header))?;
    parse(&log, mirror.cascode)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn error_is_relative_to_the_netlist() {
        assert!((error_pct(3.03, 3.0).unwrap() - 1.0).abs() < 1e-9);
        assert!((error_pct(2.97, 3.0).unwrap() + 1.0).abs() < 1e-9);
        assert!(error_pct(3.0, 2.97).unwrap() > 1.0);
    }

    #[test]
    fn error_refuses_bad_ratios() {
        assert!(error_pct(3.0, 0.0).is_err());
        assert!(error_pct(-3.0, 3.0).is_err());
        assert!(error_pct(f64::NAN, 3.0).is_err());
    }

    #[test]
    fn figures_must_be_present_once_and_numeric() {
        let good = "ratio_extracted = 3.001\nratio_netlist = 3.000\nvgs_v = 0.71\n";
        let ratio = parse(good, false).unwrap();
        assert!(parse(good, true).is_err(), "a cascode needs vds_mid_v");
        let cascode = format!("{good}vds_mid_v = 0.32\n");
        assert_eq!(parse(&cascode, true).unwrap().vds_mid, Some(0.32));
        assert!((ratio.error_pct - 0.0333333).abs() < 1e-4);
        assert!(parse("ratio_extracted = 3.0\n", false).is_err());
        assert!(parse(
            "ratio_extracted = 3.0\nratio_netlist = nan-ish\nvgs_v = 0.7\n",
            false
        )
        .is_err());
        assert!(parse("ratio_extracted = 3.0\nratio_netlist = 3.0\n", false).is_err());
        assert!(parse(
            "ratio_extracted = 3.0\nratio_extracted = 3.1\nratio_netlist = 3.0\n",
            false
        )
        .is_err());
    }

    #[test]
    fn rename_needs_exactly_one_definition() {
        let text = ".subckt m IN OUT VSS\nX1 a b c d e\n.ends\n";
        assert!(rename_subckt(text, "m", "m_netlist")
            .unwrap()
            .starts_with(".subckt m_netlist IN OUT VSS"));
        assert!(rename_subckt(text, "other", "x").is_err());
        assert!(rename_subckt(&format!("{text}{text}"), "m", "x").is_err());
    }
}
