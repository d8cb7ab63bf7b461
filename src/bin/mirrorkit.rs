// ============================================================================
// mirrorkit.rs           Command line of the library
// ============================================================================

use clap::error::{ContextKind, ContextValue, ErrorKind};
use clap::{ArgMatches, Args, CommandFactory, FromArgMatches, Parser, Subcommand};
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
mirrorkit calibrate | mirrorkit bench trim|ac|dc|noise|psrr|step|eye | \
mirrorkit equations (--gm S | --kp A/V2, half of SPICE KP) --cgs F --cdb F [--w UM (10)] [--l UM (1)] \
[--ids A (50e-6)] [--w-n4a UM (30)] [--w-n1 UM (10)] [--ct F (0.5e-12)] [--rl OHM (50)] [--stages N (5)] \
[--bandwidth HZ (100e6)] [--temp K (300.15)] [--idark A (1e-9)] [--igate A (1e-12)]";

// ============================================================================
// Commands and options
// ============================================================================

/// Typed SKY130 layout primitives and the preamplifier built from them
#[derive(Parser)]
#[command(name = "mirrorkit", args_override_self = true)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Writes DIR/spice, DIR/gds and DIR/lef for every cell
    Build {
        #[arg(long, value_name = "DIR", default_value = "build")]
        out: PathBuf,
    },
    /// Prints each cell's size and area
    Cells,
    /// Builds one mirror from the given parameters
    Mirror(MirrorArgs),
    /// Builds one cascode mirror; the cascode unit defaults to the mirror unit
    Cascode(CascodeArgs),
    /// Builds one matched pair, with W and fingers given for each side
    Pair(Primitive),
    /// Runs the ratio bench of a mirror, cascode mirror or ringed mirror inside signoff
    Ratio(BenchArgs),
    /// Runs the weight bench of a unit array inside signoff
    Weights(BenchArgs),
    /// Checks the rails and the guard ring of a strip's GDS
    CheckLayout {
        #[arg(value_name = "GDS")]
        gds: PathBuf,
    },
    /// Finds the offset and gain codes of one corner and sample inside signoff
    Calibrate,
    /// Calibrates the sample and measures one bench in the same session, inside signoff
    Bench {
        /// trim, ac, dc, noise, psrr, step or eye
        #[arg(value_name = "NAME")]
        name: String,
    },
    /// Prints Eq. 1, 2, 5, 7, 8 and 9 of the Scaleable Preamplifier for one set of device values
    Equations(EquationArgs),
    /// Prints the strip's floorplan and its rail table
    Strip,
}

/// Parameters of every primitive
#[derive(Args)]
struct Primitive {
    /// Cell name
    #[arg(value_name = "NAME")]
    name: String,
    /// Kit device: nfet_01v8, pfet_01v8 or nfet_01v8_lvt
    #[arg(long, value_name = "D", value_parser = device)]
    device: Option<Device>,
    /// Unit width, um
    #[arg(long, value_name = "UM", value_parser = size("w"))]
    w: Option<i64>,
    /// Gate length, um
    #[arg(long, value_name = "UM", value_parser = size("l"))]
    l: Option<i64>,
    /// Fingers of each unit
    #[arg(long, value_name = "N", default_value = "1", value_parser = count("fingers"))]
    fingers: usize,
    /// Folder of the written views
    #[arg(long, value_name = "DIR", default_value = "build")]
    out: PathBuf,
}

#[derive(Args)]
struct MirrorArgs {
    #[command(flatten)]
    primitive: Primitive,
    /// Input units to output units
    #[arg(long, value_name = "A:B", value_parser = ratio)]
    ratio: Option<(usize, usize)>,
}

#[derive(Args)]
struct CascodeArgs {
    #[command(flatten)]
    mirror: MirrorArgs,
    /// Cascode unit width, um
    #[arg(long, value_name = "UM", value_parser = size("cascode w"))]
    cw: Option<i64>,
    /// Cascode gate length, um
    #[arg(long, value_name = "UM", value_parser = size("cascode l"))]
    cl: Option<i64>,
}

#[derive(Args)]
struct BenchArgs {
    /// Cell of the project
    #[arg(value_name = "CELL")]
    cell: String,
    /// The project's netlist of the cell [default: build/spice/CELL.spice]
    #[arg(long, value_name = "FILE")]
    netlist: Option<PathBuf>,
}

/// Device values of `mirrorkit equations`, with the defaults listed in USAGE
#[derive(Args)]
struct EquationArgs {
    /// Transconductance of the input device, S
    #[arg(long, value_name = "S", value_parser = number("gm"))]
    gm: Option<f64>,
    /// Process transconductance, A/V2, half of SPICE KP
    #[arg(long, value_name = "A/V2", value_parser = number("kp"))]
    kp: Option<f64>,
    /// Gate-source capacitance, F
    #[arg(long, value_name = "F", value_parser = number("cgs"))]
    cgs: Option<f64>,
    /// Drain-bulk capacitance, F
    #[arg(long, value_name = "F", value_parser = number("cdb"))]
    cdb: Option<f64>,
    /// Width of the input device, um
    #[arg(long, value_name = "UM", default_value = "10", value_parser = number("w"))]
    w: f64,
    /// Length of the input device, um
    #[arg(long, value_name = "UM", default_value = "1", value_parser = number("l"))]
    l: f64,
    /// Drain current, A
    #[arg(long, value_name = "A", default_value = "50e-6", value_parser = number("ids"))]
    ids: f64,
    /// Width of N4A, um
    #[arg(long, value_name = "UM", default_value = "30", value_parser = number("w-n4a"))]
    w_n4a: f64,
    /// Width of N1, um
    #[arg(long, value_name = "UM", default_value = "10", value_parser = number("w-n1"))]
    w_n1: f64,
    /// Total input capacitance, F
    #[arg(long, value_name = "F", default_value = "0.5e-12", value_parser = number("ct"))]
    ct: f64,
    /// Load resistance, ohm
    #[arg(long, value_name = "OHM", default_value = "50", value_parser = number("rl"))]
    rl: f64,
    /// Stages of the cascade
    #[arg(long, value_name = "N", default_value_t = mirrorkit::equations::PAPER_STAGES, value_parser = stages)]
    stages: u32,
    /// Noise bandwidth, Hz
    #[arg(long, value_name = "HZ", default_value = "100e6", value_parser = number("bandwidth"))]
    bandwidth: f64,
    /// Temperature, K
    #[arg(long, value_name = "K", default_value = "300.15", value_parser = number("temp"))]
    temp: f64,
    /// Dark current of the detector, A
    #[arg(long, value_name = "A", default_value = "1e-9", value_parser = number("idark"))]
    idark: f64,
    /// Gate leakage current, A
    #[arg(long, value_name = "A", default_value = "1e-12", value_parser = number("igate"))]
    igate: f64,
}

// ----------------------------------------------------------------------------
// Values
// ----------------------------------------------------------------------------

type Parsed<T> = std::result::Result<T, String>;

fn number(key: &'static str) -> impl Fn(&str) -> Parsed<f64> + Clone {
    move |value| {
        value
            .parse::<f64>()
            .map_err(|_| format!("parameter {key}: '{value}' is not a number"))
    }
}

fn count(key: &'static str) -> impl Fn(&str) -> Parsed<usize> + Clone {
    move |value| {
        value
            .parse::<usize>()
            .map_err(|_| format!("parameter {key}: '{value}' is not a whole number"))
    }
}

fn size(key: &'static str) -> impl Fn(&str) -> Parsed<i64> + Clone {
    move |value| um(key, number(key)(value)?).map_err(|e| e.to_string())
}

fn device(value: &str) -> Parsed<Device> {
    Device::from_name(value).map_err(|e| e.to_string())
}

fn ratio(value: &str) -> Parsed<(usize, usize)> {
    let (a, b) = value
        .split_once(':')
        .ok_or(format!("parameter ratio: '{value}' is not A:B"))?;
    Ok((count("ratio")(a)?, count("ratio")(b)?))
}

fn stages(value: &str) -> Parsed<u32> {
    let n = count("stages")(value)?;
    u32::try_from(n).map_err(|_| format!("parameter stages: {n} is too many"))
}

/// One line for a command line that clap refuses, worded as the hand-written parser had it
fn refusal(error: &clap::Error) -> String {
    let context = |kind: ContextKind| match error.get(kind) {
        Some(ContextValue::String(text)) => Some(text.clone()),
        _ => None,
    };
    let argument = context(ContextKind::InvalidArg)
        .map(|arg| arg.split([' ', '=']).next().unwrap_or_default().to_string())
        .unwrap_or_default();
    match error.kind() {
        ErrorKind::UnknownArgument => format!("unknown argument {argument}; {USAGE}"),
        ErrorKind::InvalidValue
            if context(ContextKind::InvalidValue).is_some_and(|v| v.is_empty()) =>
        {
            let command: Option<String> = std::env::args().nth(1);
            let what = match (command.as_deref(), argument.as_str()) {
                (Some("build"), "--out") => "a folder",
                (_, "--netlist") => "a file",
                _ => "a value",
            };
            format!("{argument} needs {what}")
        }
        ErrorKind::ValueValidation | ErrorKind::InvalidValue => {
            match std::error::Error::source(error) {
                Some(reason) => reason.to_string(),
                None => format!("parameter {}: refused", argument.trim_start_matches('-')),
            }
        }
        _ => USAGE.to_string(),
    }
}

// ============================================================================
// Primitives
// ============================================================================

impl Primitive {
    fn device(&self) -> Parsed<Device> {
        self.device.ok_or("parameter device: missing".to_string())
    }

    fn unit(&self) -> Parsed<(i64, i64)> {
        Ok((
            self.w.ok_or("parameter w: missing")?,
            self.l.ok_or("parameter l: missing")?,
        ))
    }

    /// Writes the cell's views, only when it builds
    fn write(&self, cell: Result<Cell>) -> Parsed<()> {
        let cell = cell.map_err(|e| e.to_string())?;
        let written = mirrorkit::write::write_all(&[cell], &self.out).map_err(|e| e.to_string())?;
        println!(
            "mirrorkit: wrote {} views of {} into {}",
            written.len(),
            self.name,
            self.out.display()
        );
        Ok(())
    }
}

impl MirrorArgs {
    fn ratio(&self) -> Parsed<(usize, usize)> {
        self.ratio.ok_or("parameter ratio: missing".to_string())
    }

    fn run(&self) -> Parsed<()> {
        let params = &self.primitive;
        let (width, length) = params.unit()?;
        let (input, output) = self.ratio()?;
        let cell = mirror::Mirror::new(&params.name, params.device()?)
            .unit(width, length)
            .fingers(params.fingers)
            .ratio(input, output)
            .build();
        params.write(cell)
    }
}

impl CascodeArgs {
    fn run(&self) -> Parsed<()> {
        let params = &self.mirror.primitive;
        let (width, length) = params.unit()?;
        let (input, output) = self.mirror.ratio()?;
        let cell = cascode::CascodeMirror::new(&params.name, params.device()?)
            .unit(width, length)
            .cascode_unit(self.cw.unwrap_or(width), self.cl.unwrap_or(length))
            .fingers(params.fingers)
            .ratio(input, output)
            .build();
        params.write(cell)
    }
}

fn pair_command(params: &Primitive) -> Parsed<()> {
    let (width, length) = params.unit()?;
    let cell = pair::MatchedPair::new(&params.name, params.device()?)
        .unit(width, length)
        .fingers(params.fingers)
        .build();
    params.write(cell)
}

// ============================================================================
// Equations
// ============================================================================

/// Scaleable Preamplifier Eq. 1, 2, 5, 7, 8 and 9 for one set of device values
fn equations_command(args: &EquationArgs) -> Parsed<()> {
    use mirrorkit::equations as eq;
    let stages = args.stages;
    let micron = 1e-6;
    let text = |e: mirrorkit::Error| e.to_string();

    // gm given or from KP
    let gm = match (args.gm, args.kp) {
        (Some(gm), None) => gm,
        (None, Some(kp)) => {
            eq::transconductance(kp, args.w * micron, args.l * micron, args.ids).map_err(text)?
        }
        (Some(_), Some(_)) => return Err("parameter gm: give --gm or --kp, not both".into()),
        (None, None) => return Err("parameter gm: missing, give --gm or --kp".into()),
    };

    let gain = eq::current_gain(args.w_n4a * micron, args.w_n1 * micron).map_err(text)?;
    let r_in = eq::input_resistance(gm).map_err(text)?;
    let cgs = args.cgs.ok_or("parameter cgs: missing")?;
    let cdb = args.cdb.ok_or("parameter cdb: missing")?;
    let bw_stage = eq::stage_bandwidth(gm, cgs, cdb).map_err(text)?;
    let bw_stage_hz = eq::hertz(bw_stage).map_err(text)?;
    let shrink = eq::shrink(stages).map_err(text)?;
    let bw_cascade_hz = eq::cascade_bandwidth(bw_stage_hz, stages).map_err(text)?;
    let a_r = eq::transimpedance(gain, stages, args.rl).map_err(text)?;
    let noise = eq::input_noise(&eq::NoiseInputs {
        dark_current: args.idark,
        gate_current: args.igate,
        gm,
        total_capacitance: args.ct,
        bandwidth: args.bandwidth,
        temperature: args.temp,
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

/// The netlist defaults to build/spice/CELL.spice
fn bench_files(args: &BenchArgs) -> Parsed<BenchFiles> {
    let env = |key: &str| std::env::var(key).map_err(|_| format!("{key} is not set"));
    let netlist = args
        .netlist
        .clone()
        .unwrap_or_else(|| PathBuf::from(format!("build/spice/{}.spice", args.cell)));
    Ok(BenchFiles {
        header: PathBuf::from(env("SIGNOFF_HEADER")?),
        extracted: PathBuf::from(env("SIGNOFF_NETLIST")?),
        netlist,
        run_dir: PathBuf::from(env("SIGNOFF_DIR")?),
    })
}

fn ratio_command(args: &BenchArgs) -> Parsed<()> {
    let name = &args.cell;
    let target =
        mirrorkit::bench::targets::ratio_target(name).ok_or(format!("no mirror named {name}"))?;
    let files = bench_files(args)?;
    let ratio = mirrorkit::bench::run(&target, &files.views()).map_err(|e| e.to_string())?;
    println!("ratio_extracted = {:.6}", ratio.extracted);
    println!("ratio_netlist = {:.6}", ratio.netlist);
    println!("error_pct = {:.4}", ratio.error_pct);
    println!("vgs_v = {:.4}", ratio.vgs);
    if let Some(vds) = ratio.vds_mid {
        println!("vds_mid_v = {vds:.4}");
    }
    Ok(())
}

fn weights_command(args: &BenchArgs) -> Parsed<()> {
    let name = &args.cell;
    let target = mirrorkit::bench::targets::weights_target(name)
        .ok_or(format!("no unit array named {name}"))?;
    let files = bench_files(args)?;
    let weights =
        mirrorkit::bench::weights::run(&target, &files.views()).map_err(|e| e.to_string())?;
    for line in mirrorkit::bench::weights::report(&weights) {
        println!("{line}");
    }
    Ok(())
}

fn calibrate_command() -> Parsed<()> {
    let views = mirrorkit::calibrate::Views::from_env().map_err(|e| e.to_string())?;
    let mut session = mirrorkit::calibrate::start(&views, "calibrate", "preamp calibration")
        .map_err(|e| e.to_string())?;
    let mut progress = std::io::stdout();
    let found = mirrorkit::calibrate::Calibrator::new(&mut session, views.vdd, &mut progress)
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

fn bench_command(name: &str) -> Parsed<()> {
    let views = mirrorkit::calibrate::Views::from_env().map_err(|e| e.to_string())?;
    let mut progress = std::io::stdout();
    let lines =
        mirrorkit::bench::preamp::run(name, &views, &mut progress).map_err(|e| e.to_string())?;
    for line in lines {
        println!("{line}");
    }
    Ok(())
}

// ============================================================================
// Layout check
// ============================================================================

/// Rails apart and the guard ring closed on VSSA, one line for each failure
fn check_layout_command(path: &Path) -> Parsed<()> {
    let report = mirrorkit::check::check_layout(path).map_err(|e| e.to_string())?;
    if !report.passed() {
        return Err(report.failures.join("\n"));
    }
    println!("mirrorkit: check-layout passed on {}", report.summary);
    Ok(())
}

// ============================================================================
// Cells and the strip
// ============================================================================

fn project_cells() -> Result<Vec<Cell>> {
    let mut cells = mirrorkit::primitives::project_cells()?;
    cells.extend(mirrorkit::preamp::cells()?);
    Ok(cells)
}

fn build_command(out: &Path) -> Parsed<()> {
    let cells = project_cells().map_err(|e| e.to_string())?;
    let written = mirrorkit::write::write_all(&cells, out).map_err(|e| e.to_string())?;
    println!(
        "mirrorkit: wrote {} views of {} cells into {}",
        written.len(),
        cells.len(),
        out.display()
    );
    Ok(())
}

fn cells_command() -> Parsed<()> {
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

/// Floorplan and rail table of the strip
fn strip_command() -> Parsed<()> {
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

// ============================================================================
// Entry
// ============================================================================

fn run(command: &Command) -> Parsed<()> {
    match command {
        Command::Build { out } => build_command(out),
        Command::Cells => cells_command(),
        Command::Mirror(args) => args.run(),
        Command::Cascode(args) => args.run(),
        Command::Pair(args) => pair_command(args),
        Command::Ratio(args) => ratio_command(args),
        Command::Weights(args) => weights_command(args),
        Command::CheckLayout { gds } => check_layout_command(gds),
        Command::Calibrate => calibrate_command(),
        Command::Bench { name } => bench_command(name),
        Command::Equations(args) => equations_command(args),
        Command::Strip => strip_command(),
    }
}

/// Every option takes the next word as its value, even one that starts with a hyphen, such
/// as a negative number
fn hyphen_values(command: clap::Command) -> clap::Command {
    command
        .mut_args(|arg| {
            let takes_value = arg.get_long().is_some() && arg.get_action().takes_values();
            arg.allow_hyphen_values(takes_value)
        })
        .mut_subcommands(hyphen_values)
}

fn parse() -> std::result::Result<Cli, clap::Error> {
    let matches: ArgMatches = hyphen_values(Cli::command()).try_get_matches()?;
    Cli::from_arg_matches(&matches)
}

fn main() -> ExitCode {
    let result = match parse() {
        Ok(cli) => run(&cli.command),
        Err(error) if matches!(error.kind(), ErrorKind::DisplayHelp) => {
            let _ = error.print();
            return ExitCode::SUCCESS;
        }
        Err(error) => Err(refusal(&error)),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            for line in message.lines() {
                eprintln!("mirrorkit: {line}");
            }
            ExitCode::FAILURE
        }
    }
}
