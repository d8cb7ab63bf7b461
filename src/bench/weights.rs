// ============================================================================
// weights.rs             Unit-array weight bench, extracted against netlist
// ============================================================================

use super::{figure, relative_error_pct, simulate, Views, UNIT_CURRENT};
use crate::error::{Error, Result};
use crate::sky130::Polarity;
use std::path::Path;

/// Drain net of the diode-connected unit that the other nets are weighed against
pub const REFERENCE: &str = "U";

/// What the bench needs to know of a unit array
#[derive(Debug, Clone)]
pub struct Target {
    pub name: String,
    pub polarity: Polarity,
    /// Drain nets in the order of the cell's ports, between G and the supply
    pub nets: Vec<String>,
}

impl Target {
    /// The drain nets that are weighed, in port order
    pub fn outputs(&self) -> Vec<&str> {
        self.nets
            .iter()
            .map(String::as_str)
            .filter(|net| *net != REFERENCE)
            .collect()
    }

    fn check(&self) -> Result<()> {
        if !self.nets.iter().any(|net| net == REFERENCE) {
            return Err(Error::parameter(
                "nets",
                format!("{} has no reference net {REFERENCE}", self.name),
            ));
        }
        if self.outputs().is_empty() {
            return Err(Error::parameter(
                "nets",
                format!("{} has no net to weigh against {REFERENCE}", self.name),
            ));
        }
        Ok(())
    }
}

/// Lower-case name of a net in the deck and in the printed figures
fn key(net: &str) -> String {
    net.to_ascii_lowercase()
}

/// One weighed net: its current over the reference unit's, in both views
#[derive(Debug, Clone, PartialEq)]
pub struct Weight {
    pub net: String,
    pub extracted: f64,
    pub netlist: f64,
    pub error_pct: f64,
}

/// The figures that the weight bench prints
#[derive(Debug, Clone, PartialEq)]
pub struct Weights {
    pub outputs: Vec<Weight>,
    /// Gate-source voltage of the reference unit in the extracted view, V
    pub vgs: f64,
}

/// The deck: both views of the array with the reference unit diode-connected and fed, and every
/// other drain held at the reference drain's voltage through a 0 V source that reads its current
pub fn deck(array: &Target, header: &Path) -> String {
    let outputs = array.outputs();
    let (supply_node, rail) = match array.polarity {
        Polarity::N => ("0", "0".to_string()),
        Polarity::P => ("sup", "v(sup)".to_string()),
    };
    let mut text = format!(
        "* weights bench {} {} against {}\n",
        array.name,
        outputs.join(" "),
        REFERENCE
    );
    text.push_str(&format!(".include \"{}\"\n", header.display()));
    text.push_str(".include \"extracted.spice\"\n.include \"netlist.spice\"\n\n");
    text.push_str("* supply\nvsupply sup 0 {vdd}\n\n");

    for view in ["extracted", "netlist"] {
        let cell = match view {
            "extracted" => array.name.clone(),
            _ => format!("{}_netlist", array.name),
        };
        let gate = format!("g_{view}");
        text.push_str(&format!("* {view}\n"));
        match array.polarity {
            Polarity::N => text.push_str(&format!("iu_{view} sup {gate} {UNIT_CURRENT:e}\n")),
            Polarity::P => text.push_str(&format!("iu_{view} {gate} 0 {UNIT_CURRENT:e}\n")),
        }
        for net in &outputs {
            let net = key(net);
            let (drain, hold) = (format!("{net}_{view}"), format!("hold_{net}_{view}"));
            text.push_str(&format!("e{net}_{view} {hold} 0 {gate} 0 1\n"));
            match array.polarity {
                Polarity::N => text.push_str(&format!("v{net}_{view} {hold} {drain} 0\n")),
                Polarity::P => text.push_str(&format!("v{net}_{view} {drain} {hold} 0\n")),
            }
        }
        let mut ports = vec![gate.clone()];
        ports.extend(array.nets.iter().map(|net| match net.as_str() {
            REFERENCE => gate.clone(),
            other => format!("{}_{view}", key(other)),
        }));
        ports.push(supply_node.to_string());
        text.push_str(&format!("x{view} {} {cell}\n\n", ports.join(" ")));
    }

    text.push_str(".control\nop\n");
    text.push_str(&format!("let vgs_v = abs(v(g_extracted) - {rail})\n"));
    for net in &outputs {
        let net = key(net);
        for view in ["extracted", "netlist"] {
            text.push_str(&format!(
                "let weight_{net}_{view} = i(v{net}_{view}) / {UNIT_CURRENT:e}\n"
            ));
            text.push_str(&format!(
                "echo \"weight_{net}_{view} = $&weight_{net}_{view}\"\n"
            ));
        }
    }
    text.push_str("echo \"vgs_v = $&vgs_v\"\n");
    text.push_str(".endc\n.end\n");
    text
}

/// The bench's figures for every weighed net of the array, each printed exactly once
pub fn parse(output: &str, array: &Target) -> Result<Weights> {
    let mut outputs = Vec::new();
    for net in array.outputs() {
        let extracted_name = format!("weight_{}_extracted", key(net));
        let netlist_name = format!("weight_{}_netlist", key(net));
        let extracted = figure(output, &extracted_name)?;
        let netlist = figure(output, &netlist_name)?;
        let error_pct = relative_error_pct(
            (&extracted_name, extracted),
            (&netlist_name, netlist),
            "weight",
        )?;
        outputs.push(Weight {
            net: net.to_string(),
            extracted,
            netlist,
            error_pct,
        });
    }
    Ok(Weights {
        outputs,
        vgs: figure(output, "vgs_v")?,
    })
}

/// Runs the weight bench in `run_dir` on the extracted netlist and the project's netlist of the array
pub fn run(array: &Target, views: &Views) -> Result<Weights> {
    array.check()?;
    let log = simulate(&array.name, "weights", views, |header| deck(array, header))?;
    parse(&log, array)
}

/// The lines that `mirrorkit weights` prints, in the order of the array's ports
pub fn report(weights: &Weights) -> Vec<String> {
    let mut lines = Vec::new();
    for weight in &weights.outputs {
        let net = key(&weight.net);
        lines.push(format!("weight_{net}_extracted = {:.6}", weight.extracted));
        lines.push(format!("weight_{net}_netlist = {:.6}", weight.netlist));
        lines.push(format!("error_{net}_pct = {:.4}", weight.error_pct));
    }
    lines.push(format!("vgs_v = {:.4}", weights.vgs));
    lines
}

#[cfg(test)]
mod tests {
    use super::*;

    fn binary() -> Target {
        Target {
            name: "array_n_4x4".into(),
            polarity: Polarity::N,
            nets: ["U", "B0", "B1", "B2", "B3"].map(String::from).to_vec(),
        }
    }

    fn printed(weights: &[(f64, f64)]) -> String {
        let mut text = String::new();
        for (net, (extracted, netlist)) in ["b0", "b1", "b2", "b3"].iter().zip(weights) {
            text.push_str(&format!("weight_{net}_extracted = {extracted}\n"));
            text.push_str(&format!("weight_{net}_netlist = {netlist}\n"));
        }
        text + "vgs_v = 0.79\n"
    }

    const NOMINAL: [(f64, f64); 4] = [(1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (8.0, 8.0)];

    #[test]
    fn every_output_is_weighed_against_its_own_netlist_value() {
        let text = printed(&[(1.0, 1.0), (1.0, 2.0), (4.04, 4.0), (7.92, 8.0)]);
        let weights = parse(&text, &binary()).unwrap();
        let errors: Vec<f64> = weights.outputs.iter().map(|w| w.error_pct).collect();
        assert!(errors[0].abs() < 1e-9);
        assert!((errors[1] + 50.0).abs() < 1e-9);
        assert!((errors[2] - 1.0).abs() < 1e-9);
        assert!((errors[3] + 1.0).abs() < 1e-9);
        assert_eq!(weights.outputs[3].net, "B3");
        assert_eq!(weights.vgs, 0.79);
    }

    #[test]
    fn a_missing_figure_fails() {
        let text = printed(&NOMINAL).replace("weight_b2_netlist = 4\n", "");
        let error = parse(&text, &binary()).unwrap_err().to_string();
        assert!(error.contains("weight_b2_netlist"), "{error}");
        let text = printed(&NOMINAL).replace("vgs_v = 0.79\n", "");
        assert!(parse(&text, &binary()).is_err());
    }

    #[test]
    fn a_repeated_figure_fails() {
        let text = printed(&NOMINAL) + "weight_b1_extracted = 2\n";
        let error = parse(&text, &binary()).unwrap_err().to_string();
        assert!(error.contains("more than once"), "{error}");
    }

    #[test]
    fn a_garbled_figure_fails() {
        let text =
            printed(&NOMINAL).replace("weight_b3_extracted = 8", "weight_b3_extracted = 8.0.1");
        let error = parse(&text, &binary()).unwrap_err().to_string();
        assert!(error.contains("not a number"), "{error}");
        let text = printed(&NOMINAL).replace("weight_b0_netlist = 1", "weight_b0_netlist =");
        assert!(parse(&text, &binary()).is_err());
    }

    #[test]
    fn a_weight_that_is_not_positive_fails() {
        for bad in ["0", "-1", "nan", "inf"] {
            let text = printed(&NOMINAL).replace(
                "weight_b1_extracted = 2",
                &format!("weight_b1_extracted = {bad}"),
            );
            let error = parse(&text, &binary()).unwrap_err().to_string();
            assert!(error.contains("weight_b1_extracted"), "{bad}: {error}");
        }
        let text = printed(&NOMINAL).replace("weight_b3_netlist = 8", "weight_b3_netlist = 0");
        assert!(parse(&text, &binary()).is_err());
    }

    #[test]
    fn an_array_without_its_reference_or_outputs_is_refused() {
        let mut array = binary();
        array.nets.retain(|net| net != REFERENCE);
        assert!(array.check().is_err());
        let mut array = binary();
        array.nets.retain(|net| net == REFERENCE);
        assert!(array.check().is_err());
        assert!(binary().check().is_ok());
    }

    #[test]
    fn the_deck_ties_the_reference_to_the_gate_and_holds_every_output() {
        let deck = deck(&binary(), Path::new("/h.spice"));
        assert!(deck.contains("xextracted g_extracted g_extracted b0_extracted b1_extracted"));
        assert!(deck.contains("b3_netlist 0 array_n_4x4_netlist\n"));
        for net in ["b0", "b1", "b2", "b3"] {
            assert!(deck.contains(&format!(
                "e{net}_netlist hold_{net}_netlist 0 g_netlist 0 1\n"
            )));
            assert!(deck.contains(&format!(
                "v{net}_extracted hold_{net}_extracted {net}_extracted 0\n"
            )));
        }
        assert!(deck.contains("iu_extracted sup g_extracted 1e-5\n"));
        assert!(!deck.contains("weight_u_"));
    }

    #[test]
    fn the_pfet_deck_draws_the_reference_current_out_of_the_array() {
        let array = Target {
            polarity: Polarity::P,
            name: "array_p_4x4".into(),
            ..binary()
        };
        let deck = deck(&array, Path::new("/h.spice"));
        assert!(deck.contains("iu_netlist g_netlist 0 1e-5\n"));
        assert!(deck.contains("vb2_netlist b2_netlist hold_b2_netlist 0\n"));
        assert!(deck.contains("b3_extracted sup array_p_4x4\n"));
        assert!(deck.contains("abs(v(g_extracted) - v(sup))"));
    }

    #[test]
    fn the_report_names_every_figure_once() {
        let weights = parse(&printed(&NOMINAL), &binary()).unwrap();
        let lines = report(&weights);
        assert_eq!(lines.len(), 4 * 3 + 1);
        assert!(lines.contains(&"error_b2_pct = 0.0000".to_string()));
        assert!(lines.contains(&"weight_b3_netlist = 8.000000".to_string()));
    }
}
