// ============================================================================
// calibrate.rs           Offset and gain codes found in one ngspice session
// ============================================================================

use crate::error::{Error, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

// ----------------------------------------------------------------------------
// Search settings
// ----------------------------------------------------------------------------

/// Offset code width and the sources that drive it, least significant first
pub const OFFSET_BITS: u32 = 5;
pub const GAIN_BITS: u32 = 4;

/// Gain that the gain search aims at, and the row's window around it, dB. With the codes
/// of 27 C held, the gain at ss fell by up to 0.96 dB at -40 C and rose by up to 0.26 dB
/// at 85 C over 40 samples, so the target sits where that spread, less the last trim step
/// of about 0.23 dB, is centred in the window.
pub const GAIN_TARGET_DB: f64 = 48.1;
pub const GAIN_WINDOW_DB: (f64, f64) = (46.7, 48.7);

/// Frequency of the gain search, Hz
pub const GAIN_FREQUENCY: f64 = 1e6;

/// Codes at which the guard reads G of stage 1
pub const GUARD_CODES: Codes = Codes {
    offset: 16,
    gain: 8,
};

/// The guard reads exactly the same operating point twice, so any change above
/// solver noise means the circuit was read again with another mismatch draw.
pub const GUARD_TOLERANCE: f64 = 1e-6;

/// Names in the calibration deck
pub const LOAD_CURRENT: &str = "i(vout)";
pub const GUARD_NET: &str = "v(xdut.g1)";

// ----------------------------------------------------------------------------
// Simulator
// ----------------------------------------------------------------------------

/// A running simulator that takes interactive commands
pub trait Spice {
    /// Runs one command and returns the lines it printed
    fn command(&mut self, line: &str) -> Result<Vec<String>>;

    /// One real number, from an expression over the present plot
    fn value(&mut self, expression: &str) -> Result<f64> {
        self.command(&format!("let mk_value = {expression}"))?;
        let lines = self.command("print mk_value")?;
        parse_print(&lines, "mk_value")
    }

    /// Every element of a real vector
    fn vector(&mut self, expression: &str) -> Result<Vec<f64>> {
        self.command(&format!("let mk_vector = {expression}"))?;
        let lines = self.command("echo @@vector $&mk_vector")?;
        parse_echo(&lines, "@@vector")
    }
}

/// Reads "name = number" out of what `print` wrote
pub fn parse_print(lines: &[String], name: &str) -> Result<f64> {
    let prefix = format!("{name} = ");
    let line = lines
        .iter()
        .find(|l| l.trim_start().starts_with(&prefix))
        .ok_or_else(|| simulation(format!("no value of {name} in '{}'", lines.join(" | "))))?;
    let text = line.trim_start()[prefix.len()..].trim();
    text.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .ok_or_else(|| simulation(format!("unparsed line '{}'", line.trim())))
}

/// Reads the numbers after a marker that `echo` wrote
pub fn parse_echo(lines: &[String], marker: &str) -> Result<Vec<f64>> {
    let line = lines
        .iter()
        .find(|l| l.starts_with(marker))
        .ok_or_else(|| simulation(format!("no {marker} line in '{}'", lines.join(" | "))))?;
    let values = line[marker.len()..]
        .split_whitespace()
        .map(|t| t.parse::<f64>().ok().filter(|v| v.is_finite()))
        .collect::<Option<Vec<f64>>>()
        .ok_or_else(|| simulation(format!("unparsed line '{}'", line.trim())))?;
    if values.is_empty() {
        return Err(simulation(format!("empty vector in '{}'", line.trim())));
    }
    Ok(values)
}

fn simulation(message: String) -> Error {
    Error::Simulation(message)
}

/// Words of ngspice that mean the last command did not do its work
const FAILURE_WORDS: [&str; 10] = [
    "error",
    "aborted",
    "checkvalid",
    "no such",
    "not available",
    "cannot",
    "can't",
    "singular",
    "timestep too small",
    "iteration limit",
];

/// The first line that tells of a failure, ignoring the echoed prompts
pub fn failure(lines: &[String]) -> Option<&String> {
    lines.iter().find(|line| {
        let lower = line.to_lowercase();
        !is_prompt(line) && FAILURE_WORDS.iter().any(|w| lower.contains(w))
    })
}

fn is_prompt(line: &str) -> bool {
    line.trim_start().starts_with("ngspice ") && line.contains(" -> ")
}

// ----------------------------------------------------------------------------
// ngspice in pipe mode
// ----------------------------------------------------------------------------

/// One ngspice process in pipe mode, on one thread, logging all it prints
pub struct Session {
    child: Child,
    input: ChildStdin,
    output: BufReader<ChildStdout>,
    log: std::fs::File,
    count: usize,
}

impl Session {
    /// Starts ngspice on a deck in a folder and reads the circuit in
    pub fn start(deck: &Path, folder: &Path) -> Result<Session> {
        let stem = deck
            .file_stem()
            .and_then(|s| s.to_str())
            .unwrap_or("session");
        let log_path = folder.join(format!("{stem}.log"));
        let log = std::fs::File::create(&log_path)
            .map_err(|e| Error::Io(format!("{}: {e}", log_path.display())))?;
        let mut child = Command::new("sh")
            .arg("-c")
            .arg("exec ngspice -p -n \"$0\" 2>&1")
            .arg(deck)
            .current_dir(folder)
            .env("OMP_NUM_THREADS", "1")
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .spawn()
            .map_err(|e| simulation(format!("ngspice did not start: {e}")))?;
        let input = child.stdin.take().expect("piped stdin");
        let output = BufReader::new(child.stdout.take().expect("piped stdout"));
        let mut session = Session {
            child,
            input,
            output,
            log,
            count: 0,
        };
        session.command("set num_threads=1")?;
        session.command("set numdgt=12")?;
        Ok(session)
    }

    fn read_until(&mut self, marker: &str) -> Result<Vec<String>> {
        let mut lines: Vec<String> = Vec::new();
        loop {
            let mut line = String::new();
            let read = self
                .output
                .read_line(&mut line)
                .map_err(|e| simulation(format!("reading ngspice: {e}")))?;
            if read == 0 {
                let tail: String = lines.last().cloned().unwrap_or_default();
                return Err(simulation(format!(
                    "ngspice ended before '{marker}' (last line '{}')",
                    tail.trim()
                )));
            }
            let _ = self.log.write_all(line.as_bytes());
            let line = line.trim_end().to_string();
            if line.trim() == marker {
                return Ok(lines);
            }
            lines.push(line);
        }
    }
}

impl Spice for Session {
    fn command(&mut self, line: &str) -> Result<Vec<String>> {
        self.count += 1;
        let marker = format!("@@done{}", self.count);
        writeln!(self.input, "{line}\necho {marker}")
            .and_then(|_| self.input.flush())
            .map_err(|e| simulation(format!("writing to ngspice: {e}")))?;
        let lines = self.read_until(&marker)?;
        if let Some(bad) = failure(&lines) {
            return Err(simulation(format!("'{line}' failed: {}", bad.trim())));
        }
        Ok(lines)
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        let _ = writeln!(self.input, "quit");
        let _ = self.input.flush();
        let _ = self.child.wait();
    }
}

// ----------------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------------

/// Files of one run: signoff's header and netlist, and the run folder
#[derive(Debug, Clone)]
pub struct Views {
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub folder: PathBuf,
    pub vdd: f64,
    /// Temperature of the run, C
    pub temp: f64,
}

impl Views {
    /// From SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP
    pub fn from_env() -> Result<Views> {
        let var = |key: &str| {
            std::env::var(key).map_err(|_| Error::parameter(key, "is not set by signoff"))
        };
        let number = |key: &str| -> Result<f64> {
            let text = var(key)?;
            text.parse::<f64>()
                .ok()
                .filter(|v| v.is_finite())
                .ok_or_else(|| Error::parameter(key, format!("'{text}' is not a number")))
        };
        Ok(Views {
            header: PathBuf::from(var("SIGNOFF_HEADER")?),
            netlist: PathBuf::from(var("SIGNOFF_NETLIST")?),
            folder: PathBuf::from(var("SIGNOFF_DIR")?),
            vdd: number("SIGNOFF_VDD")?,
            temp: number("SIGNOFF_TEMP")?,
        })
    }
}

/// The bench around the strip with every code at zero. VDDA and VDDO are fed from {vdd}
/// and IREF from an ideal 10 uA source, IN is driven by a current source beside 0.5 pF, and
/// OUT is loaded by 50 Ohm to {vdd}/2 through a 0 V source that reads the load current.
pub fn deck(views: &Views, title: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "* {title}");
    let _ = writeln!(text, ".include {}", views.header.display());
    let _ = writeln!(text, ".include {}", views.netlist.display());
    text.push_str(
        "
* supplies and reference
vdda vdda 0 {vdd}
vddo vddo 0 {vdd}
iref vdda iref 10u

* codes, set by alter
",
    );
    for bit in 0..OFFSET_BITS {
        let _ = writeln!(text, "vofs{bit} ofs{bit} 0 0");
    }
    for bit in 0..GAIN_BITS {
        let _ = writeln!(text, "vgain{bit} gain{bit} 0 0");
    }
    text.push_str(
        "
* source and load
iin  0 in dc 0 ac 1
cin  in 0 0.5p
vterm term 0 {vdd/2}
rl   term load 50
vout out load 0

xdut in out iref ofs0 ofs1 ofs2 ofs3 ofs4 gain0 gain1 gain2 gain3 vdda vddo 0 0 preamp
.end
",
    );
    text
}

/// Writes the deck into the run folder and starts ngspice on it
pub fn start(views: &Views, name: &str, title: &str) -> Result<Session> {
    start_with(views, name, title, "")
}

/// As start, with more elements in the deck
pub fn start_with(views: &Views, name: &str, title: &str, extra: &str) -> Result<Session> {
    let path = views.folder.join(format!("{name}.sp"));
    let text = deck(views, title);
    let end = text
        .rfind("\n.end")
        .ok_or_else(|| simulation("the bench deck has no .end line".into()))?
        + 1;
    let text = format!("{}{extra}{}", &text[..end], &text[end..]);
    std::fs::write(&path, text).map_err(|e| Error::Io(format!("{}: {e}", path.display())))?;
    Session::start(&path, &views.folder)
}

// ----------------------------------------------------------------------------
// Search
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Codes {
    pub offset: u32,
    pub gain: u32,
}

/// What the calibration found, and a reason when a code at the end of its
/// range leaves its target unmet
#[derive(Debug, Clone, PartialEq)]
pub struct Calibration {
    pub codes: Codes,
    /// Load current at the codes found, A
    pub load: f64,
    /// Current gain at 1 MHz at the codes found, dB
    pub gain_db: f64,
    /// Real part of the current gain at 1 MHz, with its sign
    pub gain_real: f64,
    pub guard: (f64, f64),
    pub unmet: Option<String>,
    pub steps: usize,
}

impl Calibration {
    /// Offset referred to IN through the signed gain at 1 MHz, A
    pub fn input_offset(&self) -> f64 {
        self.load / self.gain_real
    }

    /// Lines of "name = number" for signoff
    pub fn figures(&self) -> Vec<String> {
        vec![
            format!("gain_db = {:.4}", self.gain_db),
            format!("offset_ua = {:.5}", 1e6 * self.input_offset()),
            format!("gain_code = {}", self.codes.gain),
            format!("offset_code = {}", self.codes.offset),
            format!("load_ua = {:.4}", 1e6 * self.load),
        ]
    }
}

/// Picks the code whose residual is nearer zero; on a tie the lower code
pub fn nearer(lower: (u32, f64), upper: (u32, f64)) -> u32 {
    if upper.1.abs() < lower.1.abs() {
        upper.0
    } else {
        lower.0
    }
}

/// Guard readings must agree
pub fn guard_agrees(first: f64, last: f64) -> Result<()> {
    if (first - last).abs() > GUARD_TOLERANCE {
        return Err(simulation(format!(
            "guard: G of stage 1 at fixed codes moved from {first:.9} V to {last:.9} V \
             during the calibration, so the circuit was not the same sample throughout"
        )));
    }
    Ok(())
}

/// Searches the offset code on the sign of the load current, then the gain code on the
/// 1 MHz gain, then the offset code again, and rounds it to the nearer code. Every search
/// has a fixed step count and runs in one session, the codes set with alter, so that the
/// mismatch sample stays the same throughout.
pub struct Calibrator<'a, S: Spice> {
    spice: &'a mut S,
    vdd: f64,
    progress: &'a mut dyn Write,
    set: Option<Codes>,
    pub steps: usize,
}

impl<'a, S: Spice> Calibrator<'a, S> {
    pub fn new(spice: &'a mut S, vdd: f64, progress: &'a mut dyn Write) -> Self {
        Calibrator {
            spice,
            vdd,
            progress,
            set: None,
            steps: 0,
        }
    }

    pub fn spice(&mut self) -> &mut S {
        self.spice
    }

    /// Alters the code sources whose level changes
    pub fn set(&mut self, codes: Codes) -> Result<()> {
        let groups = [
            (
                "vofs",
                OFFSET_BITS,
                codes.offset,
                self.set.map(|c| c.offset),
            ),
            ("vgain", GAIN_BITS, codes.gain, self.set.map(|c| c.gain)),
        ];
        for (prefix, bits, code, before) in groups {
            if code >= 1 << bits {
                return Err(Error::parameter(
                    prefix,
                    format!("code {code} needs more than {bits} bits"),
                ));
            }
            for bit in 0..bits {
                let level = code >> bit & 1;
                if before.map(|b| b >> bit & 1) != Some(level) {
                    let volts = if level == 1 { self.vdd } else { 0.0 };
                    self.spice
                        .command(&format!("alter {prefix}{bit} dc={volts}"))?;
                }
            }
        }
        self.set = Some(codes);
        Ok(())
    }

    /// Load current at an operating point, A
    pub fn load(&mut self, codes: Codes) -> Result<f64> {
        self.set(codes)?;
        self.spice.command("op")?;
        let current = self.spice.value(LOAD_CURRENT)?;
        self.spice.command("destroy all")?;
        Ok(current)
    }

    /// Current gain at 1 MHz as (dB, real part)
    pub fn gain(&mut self, codes: Codes) -> Result<(f64, f64)> {
        self.set(codes)?;
        self.spice
            .command(&format!("ac lin 1 {GAIN_FREQUENCY:e} {GAIN_FREQUENCY:e}"))?;
        let db = self.spice.value(&format!("db(mag({LOAD_CURRENT}))"))?;
        let real = self.spice.value(&format!("real({LOAD_CURRENT})"))?;
        self.spice.command("destroy all")?;
        Ok((db, real))
    }

    fn guard(&mut self) -> Result<f64> {
        self.set(GUARD_CODES)?;
        self.spice.command("op")?;
        let value = self.spice.value(GUARD_NET)?;
        self.spice.command("destroy all")?;
        let _ = writeln!(
            self.progress,
            "calibrate: guard, G of stage 1 at {value:.9} V with offset {} gain {}",
            GUARD_CODES.offset, GUARD_CODES.gain
        );
        Ok(value)
    }

    fn step(&mut self, what: &str, codes: Codes, value: f64, unit: &str) {
        self.steps += 1;
        let _ = writeln!(
            self.progress,
            "calibrate: step {:>2} {what:<8} offset {:>2} gain {:>2} {value:.6} {unit}",
            self.steps, codes.offset, codes.gain
        );
    }

    /// Largest offset code whose load current is negative, in OFFSET_BITS steps,
    /// with every current measured on the way
    fn search_offset(&mut self, gain: u32) -> Result<(u32, BTreeMap<u32, f64>)> {
        let mut code = 0;
        let mut seen = BTreeMap::new();
        for bit in (0..OFFSET_BITS).rev() {
            let trial = Codes {
                offset: code | 1 << bit,
                gain,
            };
            let current = self.load(trial)?;
            self.step("offset", trial, 1e6 * current, "uA");
            seen.insert(trial.offset, current);
            if current < 0.0 {
                code = trial.offset;
            }
        }
        Ok((code, seen))
    }

    /// Largest gain code whose gain is at most the target, in GAIN_BITS steps
    fn search_gain(&mut self, offset: u32) -> Result<u32> {
        let mut code = 0;
        for bit in (0..GAIN_BITS).rev() {
            let trial = Codes {
                offset,
                gain: code | 1 << bit,
            };
            let (db, _) = self.gain(trial)?;
            self.step("gain", trial, db, "dB");
            if db <= GAIN_TARGET_DB {
                code = trial.gain;
            }
        }
        Ok(code)
    }

    /// Offset, gain, offset again, then one run to round the offset
    pub fn run(&mut self) -> Result<Calibration> {
        let first = self.guard()?;

        let (offset, _) = self.search_offset(0)?;
        let gain = self.search_gain(offset)?;
        let (lower, seen) = self.search_offset(gain)?;

        // One run at the neighbour that the search did not measure; when it
        // measured both, the run repeats the lower code.
        let upper = lower + 1;
        let top = 1 << OFFSET_BITS;
        let round = if upper != top && seen.contains_key(&lower) && !seen.contains_key(&upper) {
            upper
        } else {
            lower
        };
        let codes = Codes {
            offset: round,
            gain,
        };
        let current = self.load(codes)?;
        self.step("round", codes, 1e6 * current, "uA");
        let mut known = seen;
        known.insert(round, current);

        let mut unmet = None;
        let offset = if upper == top {
            unmet = Some(format!(
                "offset code {lower} still leaves {:.3} uA at the load, so the offset is past the DAC's range",
                1e6 * known[&lower]
            ));
            lower
        } else if lower == 0 && known[&0] > 0.0 {
            unmet = Some(format!(
                "offset code 0 still leaves {:.3} uA at the load, so the offset is past the DAC's range",
                1e6 * known[&0]
            ));
            0
        } else {
            nearer((lower, known[&lower]), (upper, known[&upper]))
        };

        let last = self.guard()?;
        guard_agrees(first, last)?;

        let codes = Codes { offset, gain };
        let (gain_db, gain_real) = self.gain(codes)?;
        let load = self.load(codes)?;
        let end = (1 << GAIN_BITS) - 1;
        if unmet.is_none() && gain == 0 && gain_db > GAIN_WINDOW_DB.1 {
            unmet = Some(format!(
                "gain code 0 leaves {gain_db:.3} dB, over {} dB",
                GAIN_WINDOW_DB.1
            ));
        }
        if unmet.is_none() && gain == end && gain_db < GAIN_WINDOW_DB.0 {
            unmet = Some(format!(
                "gain code {end} leaves {gain_db:.3} dB, under {} dB",
                GAIN_WINDOW_DB.0
            ));
        }
        let _ = writeln!(
            self.progress,
            "calibrate: codes offset {offset} gain {gain}, load {:.4} uA, gain {gain_db:.4} dB",
            1e6 * load
        );
        Ok(Calibration {
            codes,
            load,
            gain_db,
            gain_real,
            guard: (first, last),
            unmet,
            steps: self.steps,
        })
    }
}
