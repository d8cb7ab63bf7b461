// ============================================================================
// stage.rs               One current-mode preamplifier stage
// ============================================================================

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geometry::{Orientation, Rect};
use crate::preamp::floor::{
    oriented, Columns, Floor, CHANNEL_MARGIN, HALF_LANDING, SUPPLY_TRACK_HEIGHT, TRACK_GAP,
    TRACK_HEIGHT,
};
use crate::preamp::trim::{Trim, CODE};
use crate::primitives::cascode::CascodeMirror;
use crate::primitives::fingers::Fingers;
use crate::primitives::mirror::Mirror;
use crate::sky130::rules::{MET2_SPACE, MET2_WIDTH};
use crate::sky130::Device;
use crate::sky130::Layer;

/// Ports of the stage, in order
pub const PORTS: [&str; 8] = ["X", "Y", "G", "PB", "NBIAS", "VCAS", "VDD", "VSS"];

/// Ports of stage 5, which holds the gain trim, in order
pub const PORTS_TRIMMED: [&str; 12] = [
    "X", "Y", "G", "PB", "NBIAS", "VCAS", "GAIN0", "GAIN1", "GAIN2", "GAIN3", "VDD", "VSS",
];

/// The devices of a stage. N4A, N5 and P_OUT are three times N1, N1C and P_IN.
#[derive(Debug, Clone)]
pub struct Stage {
    pub name: String,
    pub n1: Fingers,
    pub n1c: Fingers,
    pub n2: Fingers,
    pub nb: Fingers,
    pub p_in: Fingers,
    pub cx: Fingers,
    /// The gain trim beside N4A, in stage 5 only
    pub trim: Option<Trim>,
}

impl Stage {
    /// The chosen point of the stage study, with N2 as four fingers of 10 um and NB as ten
    /// of 1.6/2 um, the same W/L as the study's, so that N2's row matches the others in
    /// height and NB is a whole number of the IREF diode's fingers. CX is about 0.28 pF,
    /// because at 0.30 pF the mean bandwidth at ss sat only 3 sigma of the samples above
    /// 100 MHz.
    pub fn chosen() -> Self {
        Stage {
            name: "preamp_stage".to_string(),
            n1: Fingers::new(10_000, 1_500, 2),
            n1c: Fingers::new(10_000, 150, 2),
            n2: Fingers::new(10_000, 150, 4),
            nb: Fingers::new(1_600, 2_000, 10),
            p_in: Fingers::new(25_000, 1_000, 4),
            cx: Fingers::new(5_000, 870, 8),
            trim: None,
        }
    }

    /// Stage 5: the same stage with the gain trim, and 73 uA instead of 65 uA in N1 and
    /// P_IN. Half the largest DAC step left at IN moves stage 5's N1 by about 21 uA, and
    /// at 65 uA that left 43.2 to 45.4 uA against the 47 uA that the eye needs. N1 and
    /// P_IN keep the plain stage's densities, N1 in shorter fingers and P_IN in taller ones.
    pub fn trimmed() -> Self {
        Stage {
            name: "preamp_stage5".to_string(),
            n1: Fingers::new(7_500, 1_500, 3),
            n1c: Fingers::new(7_500, 150, 3),
            p_in: Fingers::new(28_200, 1_000, 4),
            trim: Some(Trim::chosen()),
            ..Stage::chosen()
        }
    }

    pub fn build(&self) -> Result<Cell> {
        if self.n1c.count != self.n1.count {
            return Err(Error::parameter(
                "n1c",
                format!(
                    "N1C needs the {} fingers of N1, not {}",
                    self.n1.count, self.n1c.count
                ),
            ));
        }
        if let Some(trim) = &self.trim {
            trim.check(self.n1.width)?;
        }
        self.build_compact()
    }

    /// The stage in two columns: P_IN and P_OUT over N1 and N4A, and NB, N2 and CX turned
    /// upright beside them under the tracks
    fn build_compact(&self) -> Result<Cell> {
        use Orientation::{R0, R90};
        let ports: &[&str] = match self.trim {
            Some(_) => &PORTS_TRIMMED,
            None => &PORTS,
        };
        let mut floor =
            Floor::new(Cell::new(&self.name, ports), Columns::LANDING).supplies(&["VDD", "VSS"]);
        let upright = |part: Cell| oriented(&part, R90);

        // parts, in the order of the netlist
        let nb = |name: &str, count: usize| {
            self.nb
                .times(count)
                .part(name, Device::Nfet01v8, ("G", "NBIAS", "VSS"), "VSS")
        };
        let nb_low = upright(nb("nb_low", self.nb.count / 2)?)?;
        let nb_high = upright(nb("nb_high", self.nb.count - self.nb.count / 2)?)?;
        let n2 = self
            .n2
            .part("n2", Device::Nfet01v8Lvt, ("VDD", "X", "G"), "VSS")?;
        let cx = upright(
            self.cx
                .part("cx", Device::Nfet01v8, ("VSS", "X", "VSS"), "VSS")?,
        )?;
        let mirror = CascodeMirror::new("n1", Device::Nfet01v8Lvt)
            .inner_nets("D1", "D4")
            .unit(self.n1.width * self.n1.count as i64, self.n1.length)
            .cascode_unit(self.n1c.width * self.n1c.count as i64, self.n1c.length)
            .fingers(self.n1.count)
            .ratio(1, 3)
            .gate_port()
            .build()?;
        let sources = Mirror::new("p_in", Device::Pfet01v8)
            .unit(self.p_in.width * self.p_in.count as i64, self.p_in.length)
            .fingers(self.p_in.count)
            .ratio(1, 3)
            .gate_port()
            .build()?;

        // left column: P_IN and P_OUT over N1 and N4A
        let size = |cell: &Cell| {
            cell.bbox()
                .map(|b| (b.width(), b.height()))
                .unwrap_or((0, 0))
        };
        let (mirror_width, mirror_height) = size(&mirror);
        let (sources_width, _) = size(&sources);

        // In stage 5, P sits high enough that the tracks under its PB pad clear the trim's
        // stacks, else every track goes over the whole cell.
        let mut sources_y = mirror_height + WELL_GAP;
        if let Some(trim) = &self.trim {
            let mut scratch = Floor::new(Cell::new("scratch", &[]), Columns::LANDING)
                .supplies(&["VDD", "VSS"]);
            let trim_top = trim.lay(&mut scratch, 0, 0)?.y1;
            let pad = sources
                .label_at("G")
                .ok_or_else(|| Error::parameter("stage", "P_IN has no G label"))?
                .y;
            let origin = sources.bbox().map(|b| b.y0).unwrap_or(0);
            let depth: i64 = LOWER_TRACKS
                .iter()
                .map(|net| TRACK_GAP + track_height(net))
                .sum();
            let pad_y = trim_top + CHANNEL_MARGIN + CODE_ROOM + depth + TRACK_HEIGHT / 2;
            sources_y = sources_y.max(pad_y - (pad - origin));
        }

        // VCAS rises two columns right of the mirror's CAS pad, so the right column starts
        // clear of it where the mirror is the wider part
        let cas_x = mirror
            .label_at("CAS")
            .ok_or_else(|| Error::parameter("stage", "the mirror has no CAS label"))?
            .x;
        let vcas_reach = cas_x + 2 * COLUMN_STEP + VIA_CLEAR;

        // right column: the NB halves side by side, N2 over them and CX on top
        let right_x = sources_width.max(mirror_width).max(vcas_reach) + COLUMN_GAP;
        let (nb_width, nb_height) = size(&nb_low);
        let (n2_width, n2_height) = size(&n2);
        let (cx_width, _) = size(&cx);
        let nb_y = BUS_Y1 + PART_GAP;
        let nb_high_x = right_x + nb_width + COLUMN_GAP;
        let n2_y = nb_y + nb_height + PART_GAP;
        let cx_y = n2_y + n2_height + PART_GAP;
        let mut right = (nb_high_x + size(&nb_high).0)
            .max(right_x + n2_width)
            .max(right_x + cx_width);

        let low = floor.place(nb_low, R0, (right_x, nb_y), "NBL_", &[])?;
        let high = floor.place(nb_high, R0, (nb_high_x, nb_y), "NBH_", &[])?;
        let n2 = floor.place(n2, R0, (right_x, n2_y), "N2_", &[])?;
        let cx = floor.place(cx, R0, (right_x, cx_y), "CX_", &[])?;
        let n1 = floor.place(
            mirror,
            R0,
            (0, 0),
            "N1_",
            &[("IN", "X"), ("OUT", "Y"), ("CAS", "VCAS")],
        )?;
        let p = floor.place(
            sources,
            R0,
            (0, sources_y),
            "P_",
            &[("IN", "X"), ("OUT", "Y"), ("G", "PB")],
        )?;

        // gain trim of stage 5 to the right
        let mut trim_top = 0;
        if let Some(trim) = &self.trim {
            let outline = trim.lay(&mut floor, right + COLUMN_GAP + STACK_GAP, 0)?;
            right = outline.x1;
            trim_top = outline.y1;
        }

        // VSS bus: N1's rail carried under the right column, the NB rails dropped onto it
        let rail = n1.pin("VSS", Layer::Met1)?;
        let bus = Rect::new(rail.rect.x0, rail.rect.y0, right, rail.rect.y1);
        floor.metal1("VSS", bus)?;
        for half in [&low, &high] {
            let rail = half.pin("VSS", Layer::Met1)?.rect;
            floor.metal1("VSS", Rect::new(rail.x0, bus.y0, rail.x1, rail.y1))?;
        }
        floor.label("VSS", Layer::Met1, bus.centre())?;
        let bus = floor.drawn_pin("VSS", Layer::Met1, bus);

        // columns over the left column
        let x_left = COLUMN_START;
        let y_left = x_left + COLUMN_STEP;
        floor.drop(&n1.pin("X", Layer::Met2)?, x_left, None)?;
        floor.drop(&p.pin("X", Layer::Met2)?, x_left, None)?;
        floor.drop(&n1.pin("Y", Layer::Met2)?, y_left, None)?;
        floor.drop(&p.pin("Y", Layer::Met2)?, y_left, None)?;
        let cas = n1.pin("VCAS", Layer::Met1)?;
        let vcas_x = cas.rect.centre().x + 2 * COLUMN_STEP;
        floor.drop(&cas, vcas_x, None)?;
        let vdd_x = vcas_x - 4 * COLUMN_STEP;
        floor.drop(&p.pin("VDD", Layer::Met1)?, vdd_x, None)?;

        // A second VDD column on P's rail keeps P_IN's source drop near the partners'. With
        // one column P_IN ran 4 mV low at ff and N1 of stage 5 moved by 1.02 uA over the codes.
        if self.trim.is_some() {
            floor.drop(&p.pin("VDD", Layer::Met1)?, VDD_SECOND_X, None)?;
        }

        // G: N1's pad across to both NB drain straps on one run of metal 2
        let gate = n1.pin("G", Layer::Met1)?;
        floor.tie(&gate)?;
        let strap = high.pin("G", Layer::Met2)?.rect;
        let g_y = gate.rect.centre().y;
        let g_run = Rect::new(
            gate.rect.centre().x - HALF_LANDING,
            g_y - HALF_LANDING,
            strap.x1,
            g_y + HALF_LANDING,
        );
        floor.metal2("G", g_run)?;
        let g_run = floor.drawn_pin("G", Layer::Met2, g_run);

        // columns over the right column
        let g_x = right_x + COLUMN_STEP - 200;
        let vdd_right = g_x + COLUMN_STEP;
        let vss_x = vdd_right + COLUMN_STEP;
        floor.drop(&g_run, g_x, None)?;
        floor.drop(&n2.pin("G", Layer::Met2)?, g_x, None)?;
        floor.drop(&n2.pin("VDD", Layer::Met2)?, vdd_right, None)?;
        floor.drop(&bus, vss_x, None)?;
        floor.drop(&n2.pin("VSS", Layer::Met1)?, vss_x, None)?;
        let cx_rail = cx.pin("VSS", Layer::Met1)?;
        floor.drop(&cx_rail, vss_x, None)?;

        let bias_low = low.pin("NBIAS", Layer::Met1)?;
        let bias_high = high.pin("NBIAS", Layer::Met1)?;
        let bias_low_x = vss_x + COLUMN_STEP + COLUMN_GAP;
        let bias_high_x = bias_high.rect.centre().x + VIA_CLEAR;
        floor.drop(&bias_low, bias_low_x, None)?;
        floor.drop(&bias_high, bias_high_x, None)?;

        let n2_gate = n2.pin("X", Layer::Met1)?;
        let x_right = n2_gate.rect.centre().x + VIA_CLEAR;
        floor.drop(&n2_gate, x_right, None)?;
        floor.drop(&cx.pin("X", Layer::Met1)?, x_right, None)?;

        // Tracks under P's straps need stacks lower than the channel, else every track
        // goes over the whole cell.
        let x_strap = p.pin("X", Layer::Met2)?.rect;
        let y_strap = p.pin("Y", Layer::Met2)?.rect;
        let pad = p.pin("PB", Layer::Met1)?;
        let vdd_track = ("VDD", floor.column_x0("VDD").unwrap_or(vdd_x));
        let mut lower: [(&str, i64); 5] = [
            ("VCAS", vcas_x),
            ("G", g_x),
            ("NBIAS", bias_low_x),
            vdd_track,
            ("VSS", vss_x),
        ];

        // In stage 5, G runs between the supply tracks. Beside VCAS across the trim it
        // coupled 21.9 fF into every cascode of the chain and cost bandwidth.
        if self.trim.is_some() {
            lower = [
                ("VCAS", vcas_x),
                ("NBIAS", bias_low_x),
                vdd_track,
                ("G", g_x),
                ("VSS", vss_x),
            ];
        }
        let height = track_height;
        let pb_y0 = pad.rect.centre().y - TRACK_HEIGHT / 2;
        let channel_bottom = lower
            .iter()
            .fold(pb_y0, |y, (net, _)| y - TRACK_GAP - height(net));
        let code_room = match self.trim {
            Some(_) => CODE_ROOM,
            None => 0,
        };
        let code_y0 = channel_bottom - code_room;
        let top = if trim_top + CHANNEL_MARGIN <= code_y0 {
            // X and Y: P's straps carried on to the right edge
            let from = x_strap.x1 - MET2_WIDTH;
            floor.track("X", x_strap.y0, x_strap.height(), from, right)?;
            floor.track("Y", y_strap.y0, y_strap.height(), from, right)?;

            // PB over P's gate pad, then the other tracks downwards
            floor.tie(&pad)?;
            floor.track("PB", pb_y0, TRACK_HEIGHT, pad.rect.x0 - 100, right)?;
            let mut y1 = pb_y0 - TRACK_GAP;
            for (net, x0) in lower {
                floor.track(net, y1 - height(net), height(net), x0 - HALF_LANDING, right)?;
                y1 -= height(net) + TRACK_GAP;
            }

            // Code tracks share one level under the channel, each from its own column to
            // the next. The strip drops them to its bottom edge, so they need not run on.
            if self.trim.is_some() {
                let mut columns = CODE
                    .iter()
                    .map(|net| {
                        floor.column_x0(net).map(|x| (*net, x)).ok_or_else(|| {
                            Error::parameter("trim", format!("no column reaches {net}"))
                        })
                    })
                    .collect::<Result<Vec<_>>>()?;
                columns.sort_by_key(|(_, x)| *x);
                for (k, (net, x)) in columns.iter().enumerate() {
                    let x1 = columns
                        .get(k + 1)
                        .map_or(right, |(_, next)| next - HALF_LANDING - MET2_SPACE);
                    floor.track(net, code_y0, TRACK_HEIGHT, x - HALF_LANDING, x1)?;
                }
            }
            None
        } else {
            floor.drop(&pad, pad.rect.centre().x - VIA_CLEAR, None)?;
            let mut y0 = trim_top.max(x_strap.y1) + CHANNEL_MARGIN;
            for net in ["VSS", "VDD", "NBIAS", "G", "VCAS", "PB", "Y", "X"] {
                let x0 = floor
                    .column_x0(net)
                    .ok_or_else(|| Error::parameter("stage", format!("no column reaches {net}")))?;
                floor.track(net, y0, height(net), x0 - HALF_LANDING, right)?;
                y0 += height(net) + TRACK_GAP;
            }
            Some(y0)
        };

        // code tracks on top, where the trim leaves no room for them under the channel
        if let (Some(_), Some(mut y0)) = (&self.trim, top) {
            for net in CODE {
                let x0 = floor
                    .column_x0(net)
                    .ok_or_else(|| Error::parameter("trim", format!("no column reaches {net}")))?;
                floor.track(net, y0, TRACK_HEIGHT, x0 - HALF_LANDING, right)?;
                y0 += TRACK_HEIGHT + TRACK_GAP;
            }
        }
        floor.finish(&[])
    }
}

/// Height of the code tracks' level under the channel in stage 5
const CODE_ROOM: i64 = TRACK_HEIGHT + TRACK_GAP;

/// Tracks under P's PB pad in stage 5; only their heights count where P is placed
const LOWER_TRACKS: [&str; 5] = ["VCAS", "NBIAS", "VDD", "G", "VSS"];

fn track_height(net: &str) -> i64 {
    if net == "VDD" || net == "VSS" {
        SUPPLY_TRACK_HEIGHT
    } else {
        TRACK_HEIGHT
    }
}

/// Second VDD column over P in stage 5
const VDD_SECOND_X: i64 = 13_000;
/// Room between the two columns of the stage
const COLUMN_GAP: i64 = 300;
/// Room between N1 and the well of P_IN and P_OUT over it
const WELL_GAP: i64 = 100;
/// Extra room between the stage and the trim's stacks
const STACK_GAP: i64 = 100;
/// Room between parts stacked in the right column
const PART_GAP: i64 = 300;
/// Top of the VSS bus, N1's rail
const BUS_Y1: i64 = 530;
/// First column from a part's left edge, and the step between columns
const COLUMN_START: i64 = 1_500;
const COLUMN_STEP: i64 = 700;
/// Distance from a pad to its column
const VIA_CLEAR: i64 = 500;
