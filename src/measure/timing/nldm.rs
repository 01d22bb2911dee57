use std::collections::BTreeMap;

use anyhow::{anyhow, bail, Context, Result};

use super::reference::ReferencePoint;
use crate::bounds::{Bound, TIMING};
use crate::deck::{spice, vars, NLDM, THREE_STATE_DISABLE};
use crate::kit::Corner;
use crate::logic::{sensitising_states, Sense, State};
use crate::measure::grid::{key, refine, AxisLimits, Checks, Grid, Sampled, DELAY_LIMITS, THREE_STATE_LIMITS};
use crate::measure::table::Table2;
use super::edge::{input_edge, Shape};
use crate::measure::{check_steps, first_point, state_code, Bench, CellSpec, Edge, Thresholds, T_START};
use crate::pool::{Job, Pool, Records};

/// A disable arc is pulled toward the other rail through this resistor, so that the output
/// moves once the driver lets go. At 20 kOhm the pull's own time to move the output by the
/// measured share (0.1 R C) is 2 ps at 1 fF, under the cell's turn-off of 30 to 50 ps, while the
/// driver still holds the output within 0.1 V of its rail against it.
pub const DISABLE_PULL: f64 = 20e3;

/// The disable delay ends where the output has moved this share of the supply from its level
/// just before the edge.
pub const DISABLE_MOVE: f64 = 0.1;

/// A disable deck runs at this share of the delay decks' step. That step is sized for the
/// output's drift between the slew thresholds, several nanoseconds through the pull, and times
/// the far smaller move to no better than 2.4 ps (sg13g2_ebufn_2 TE_B falling with A=1 at
/// 1.2389 ns and 29.655 fF: -60.593 ps at the delay decks' step, -58.287 ps at a quarter and
/// -58.226 ps at a 64th).
pub const DISABLE_STEP_SHARE: f64 = 0.25;

/// What an arc times: the output following an input, or a three-state driver switched on or off.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ArcKind {
    Combinational,
    Enable,
    Disable,
}

impl ArcKind {
    pub fn timing_type(self) -> &'static str {
        match self {
            ArcKind::Combinational => "combinational",
            ArcKind::Enable => "three_state_enable",
            ArcKind::Disable => "three_state_disable",
        }
    }

    /// Most points each axis of the arc's tables may take.
    pub fn limits(self) -> AxisLimits {
        match self {
            ArcKind::Combinational => DELAY_LIMITS,
            ArcKind::Enable | ArcKind::Disable => THREE_STATE_LIMITS,
        }
    }
}

#[derive(Debug, Clone)]
pub struct Arc {
    pub cell: usize,
    pub pin: String,
    pub kind: ArcKind,
    /// The Liberty edge of the output: for a disable arc, rise is a move from 0 to off and fall
    /// from 1 to off.
    pub output_edge: Edge,
    pub input_edge: Edge,
    pub state: State,
    pub sense: Sense,
}

impl Arc {
    pub fn label(&self, cells: &[CellSpec]) -> String {
        let cell = &cells[self.cell];
        let kind = match self.kind {
            ArcKind::Combinational => String::new(),
            kind => format!("/{}", kind.timing_type()),
        };
        format!("{}/{}/{}/{}/{}{kind}", cell.name(), self.pin, cell.output, self.output_edge.name(), state_code(&self.state))
    }
}

/// Every combinational arc of a cell: each input pin, output edge and sensitising side state in
/// which the output is driven. A pin that only switches a three-state driver has enable and
/// disable arcs instead (timing::three_state).
pub fn arcs_of(cells: &[CellSpec], index: usize) -> Result<Vec<Arc>> {
    let cell = &cells[index];
    let mut arcs = Vec::new();
    for pin in &cell.inputs {
        let mut states = Vec::new();
        for (state, sense) in sensitising_states(&cell.function, &cell.inputs, pin)? {
            if driven_at_both_levels(cell, pin, &state)? {
                states.push((state, sense));
            }
        }
        let switches_driver = cell.three_state.as_ref().is_some_and(|three_state| three_state.expr.pins().contains(pin));
        if states.is_empty() && switches_driver && !cell.function.pins().contains(pin) {
            continue;
        }
        if states.is_empty() {
            bail!("cell {} pin {pin}: the output does not depend on the pin", cell.name());
        }
        for (state, sense) in states {
            for output_edge in [Edge::Rise, Edge::Fall] {
                let input_edge = match sense {
                    Sense::PositiveUnate => output_edge,
                    Sense::NegativeUnate => output_edge.opposite(),
                    Sense::NonUnate => bail!("cell {} pin {pin}: a single state cannot be non-unate", cell.name()),
                };
                arcs.push(Arc { cell: index, pin: pin.clone(), kind: ArcKind::Combinational, output_edge, input_edge, state: state.clone(), sense });
            }
        }
    }
    if cell.three_state.is_some() {
        arcs.extend(three_state_arcs(cell, index)?);
    }
    Ok(arcs)
}

/// The enable and disable arcs of every pin that switches a three-state driver, one each per
/// side state in which it does. The edges come from the `three_state` expression: the disable
/// edge makes it true. An enabled output ends at the function's level, and a disabled one
/// leaves that level.
pub fn three_state_arcs(cell: &CellSpec, index: usize) -> Result<Vec<Arc>> {
    let mut arcs = Vec::new();
    for pin in &cell.inputs {
        for state in crate::measure::side_states(cell, pin) {
            let Some(edges) = cell.three_state_edges(pin, &state)? else { continue };
            if cell.function.pins().contains(pin) {
                bail!("cell {} pin {pin} switches the driver and the function both, which is not built", cell.name());
            }
            let mut enabled = state.clone();
            enabled.insert(pin.clone(), !edges.disable_rises);
            let driven_high = cell.function.eval(&enabled)?;
            let enable_edge = if edges.disable_rises { Edge::Fall } else { Edge::Rise };
            let (driven, released) = if driven_high { (Edge::Rise, Edge::Fall) } else { (Edge::Fall, Edge::Rise) };
            arcs.push(Arc { cell: index, pin: pin.clone(), kind: ArcKind::Enable, output_edge: driven, input_edge: enable_edge, state: state.clone(), sense: edges.enable_sense() });
            arcs.push(Arc { cell: index, pin: pin.clone(), kind: ArcKind::Disable, output_edge: released, input_edge: enable_edge.opposite(), state, sense: edges.disable_sense() });
        }
    }
    Ok(arcs)
}

fn driven_at_both_levels(cell: &CellSpec, pin: &str, side: &State) -> Result<bool> {
    let mut levels = side.clone();
    levels.insert(pin.to_string(), false);
    let low = cell.drives(&levels)?;
    levels.insert(pin.to_string(), true);
    Ok(low && cell.drives(&levels)?)
}

/// The screening values of one pin and side state: delay and transition at the four table
/// corners and at the reference point (last), for each output edge.
#[derive(Debug, Clone)]
pub struct Screened {
    pub state: State,
    pub sense: Sense,
    pub samples: BTreeMap<Edge, Vec<Sample>>,
}

impl Screened {
    /// Delay at the reference point.
    pub fn reference_delay(&self, edge: Edge) -> f64 {
        self.samples.get(&edge).and_then(|samples| samples.last()).map_or(f64::NEG_INFINITY, |sample| sample.delay)
    }
}

/// Whether every screening value of `other` lies within half the bound of `leader`'s.
pub fn within_half_bound(leader: &Screened, other: &Screened) -> bool {
    let half = TIMING.refinement();
    [Edge::Rise, Edge::Fall].iter().all(|edge| match (leader.samples.get(edge), other.samples.get(edge)) {
        (Some(ours), Some(theirs)) if ours.len() == theirs.len() => {
            ours.iter().zip(theirs).all(|(a, b)| half.ratio(b.delay, a.delay) <= 1.0 && half.ratio(b.transition, a.transition) <= 1.0)
        }
        _ => false,
    })
}

/// Groups the side states of one pin. The slowest state left (by the sum of its reference
/// delays) leads a group, and every state of the same sense within half the bound of it joins.
pub fn group_states(screened: &[Screened]) -> Vec<Vec<usize>> {
    let slowness = |index: usize| screened[index].reference_delay(Edge::Rise) + screened[index].reference_delay(Edge::Fall);
    let mut order: Vec<usize> = (0..screened.len()).collect();
    order.sort_by(|&a, &b| slowness(b).total_cmp(&slowness(a)).then(a.cmp(&b)));
    let mut taken = vec![false; screened.len()];
    let mut groups = Vec::new();
    for &leader in &order {
        if taken[leader] {
            continue;
        }
        taken[leader] = true;
        let mut members = vec![leader];
        for &other in &order {
            if !taken[other] && screened[other].sense == screened[leader].sense && within_half_bound(&screened[leader], &screened[other]) {
                taken[other] = true;
                members.push(other);
            }
        }
        groups.push(members);
    }
    groups
}

/// The member with the greatest delay at the reference point on one output edge; the first
/// listed wins a tie.
pub fn slowest(screened: &[Screened], members: &[usize], edge: Edge) -> Option<usize> {
    let mut best: Option<usize> = None;
    for &member in members {
        if best.map_or(true, |best| screened[member].reference_delay(edge) > screened[best].reference_delay(edge)) {
            best = Some(member);
        }
    }
    best
}

/// Groups the screened states of every pin and picks the arcs whose tables are built: for
/// each group and output edge, the arc of its slowest state. `samples_of` gives an arc's
/// screening samples with the reference point last. Group tables index the picked arcs.
pub fn plan(cells: &[CellSpec], every: &[Arc], samples_of: &dyn Fn(usize) -> Result<Vec<Sample>>) -> Result<(Vec<usize>, Vec<Group>)> {
    let mut groups = Vec::new();
    let mut chosen: Vec<usize> = Vec::new();
    for (index, cell) in cells.iter().enumerate() {
        for pin in &cell.inputs {
            let mut screened: Vec<Screened> = Vec::new();
            let mut owners: Vec<BTreeMap<Edge, usize>> = Vec::new();
            for (arc_index, arc) in every.iter().enumerate() {
                if arc.cell != index || arc.pin != *pin || arc.kind != ArcKind::Combinational {
                    continue;
                }
                let samples = samples_of(arc_index)?;
                let position = match screened.iter().position(|entry| entry.state == arc.state) {
                    Some(position) => position,
                    None => {
                        screened.push(Screened { state: arc.state.clone(), sense: arc.sense, samples: BTreeMap::new() });
                        owners.push(BTreeMap::new());
                        screened.len() - 1
                    }
                };
                screened[position].samples.insert(arc.output_edge, samples);
                owners[position].insert(arc.output_edge, arc_index);
            }
            for members in group_states(&screened) {
                let mut tables = BTreeMap::new();
                let mut delays = BTreeMap::new();
                for edge in [Edge::Rise, Edge::Fall] {
                    let member = slowest(&screened, &members, edge).ok_or_else(|| anyhow!("{} {pin}: an empty group", cell.name()))?;
                    delays.insert(edge, screened[member].reference_delay(edge));
                    let arc_index = *owners[member].get(&edge).ok_or_else(|| anyhow!("{} {pin}: no {} arc was screened", cell.name(), edge.name()))?;
                    let position = match chosen.iter().position(|&known| known == arc_index) {
                        Some(position) => position,
                        None => {
                            chosen.push(arc_index);
                            chosen.len() - 1
                        }
                    };
                    tables.insert(edge, position);
                }
                let states = members.iter().map(|&member| screened[member].state.clone()).collect();
                groups.push(Group { cell: index, pin: pin.clone(), sense: screened[members[0]].sense, states, tables, delays });
            }
        }
    }
    Ok((chosen, groups))
}

/// One `when` group of a pin: its states, their sense, and for each output edge the arc
/// whose tables it is written with.
#[derive(Debug, Clone)]
pub struct Group {
    pub cell: usize,
    pub pin: String,
    pub sense: Sense,
    pub states: Vec<State>,
    pub tables: BTreeMap<Edge, usize>,
    /// Delay of each table's state at the reference point.
    pub delays: BTreeMap<Edge, f64>,
}

/// The arcs with tables, their tables and the groups of every pin.
pub struct Characterised {
    pub arcs: Vec<Arc>,
    pub tables: Vec<ArcTables>,
    pub groups: Vec<Group>,
}

impl Characterised {
    /// The arc whose tables describe a pin driven with `input_edge` in `state`, if the output
    /// follows the pin there.
    pub fn arc_for(&self, cell: usize, pin: &str, input_edge: Edge, state: &State) -> Option<usize> {
        let group = self.groups.iter().find(|group| group.cell == cell && group.pin == pin && group.states.contains(state))?;
        let output_edge = match group.sense {
            Sense::NegativeUnate => input_edge.opposite(),
            _ => input_edge,
        };
        group.tables.get(&output_edge).copied()
    }

    /// Groups of one pin, slowest first.
    pub fn groups_of(&self, cell: usize, pin: &str) -> Vec<&Group> {
        self.groups.iter().filter(|group| group.cell == cell && group.pin == pin).collect()
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub delay: f64,
    pub transition: f64,
}

impl Sampled for Sample {
    const QUANTITIES: &'static [(&'static str, Bound)] = &[("delay", TIMING), ("transition", TIMING)];

    fn value(&self, quantity: usize) -> f64 {
        if quantity == 0 {
            self.delay
        } else {
            self.transition
        }
    }
}

/// Work on one arc: its axes and every point simulated so far.
pub type ArcTables = Grid<Sample>;

impl Grid<Sample> {
    /// Delay and transition tables on the current axes; every grid point must be sampled.
    pub fn tables(&self) -> Result<(Table2, Table2)> {
        Ok((self.table(0)?, self.table(1)?))
    }
}

// decks

/// A rough output transition for the screening points, before any run of the arc: 10 ps plus
/// 10 kOhm into the load, scaled down by the narrowest transistor on the output against
/// sg13g2_inv_1's 0.74 um NMOS. It errs slow, so the window is long, and a step it sets too
/// coarse is caught and run again.
pub fn rough_transition(cell: &CellSpec, load: f64) -> f64 {
    let narrowest = cell
        .netlist
        .transistors
        .iter()
        .filter(|device| device.drain == cell.output || device.source == cell.output)
        .filter_map(|device| device.width)
        .fold(f64::INFINITY, f64::min);
    let strength = if narrowest.is_finite() { (narrowest / 0.74e-6).max(1.0) } else { 1.0 };
    10e-12 + 10e3 / strength * load
}

/// The expected transition, and delay, of a point before any run of its arc: the rough
/// transition into the load plus a twentieth of the slew, because a slow input slows the
/// output too (sg13g2_nor3_2 A: about a twelfth of the slew at 1 fF). Without the slew term a
/// slow input's whole edge ran at a step set for a 15 ps output. It errs slow in the window and
/// mostly fast in the step, and a step it sets too coarse is caught and run again.
pub fn screening_guess(cell: &CellSpec, slew: f64, load: f64) -> f64 {
    rough_transition(cell, load) + slew / 20.0
}

/// The time step of one NLDM point. The step resolves the faster of the input edge (by the
/// time between its slew thresholds) and the expected output transition, but is never finer
/// than an eightieth of the transition. Where the output is slow against the input, a finer
/// step only oversamples it: on sg13g2_mux4_1 A0 at a 31 ps ramp into 0.3 pF (a 1.2 ns
/// transition), a 15 ps step moves the delay by 0.05 percent against a 1.5 ps one, in a sixth
/// of the time.
pub fn nldm_step(edge: f64, expected_transition: f64) -> f64 {
    edge.min(expected_transition).max(expected_transition / 4.0) / 20.0
}

/// Times of one NLDM point driven by the input edge at a table slew.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PointTimes {
    /// Seconds per time unit of the shape, so that its slew thresholds lie a slew apart.
    pub scale: f64,
    /// When the input crosses its delay threshold.
    pub threshold: f64,
    /// When the input reaches its final rail.
    pub edge_end: f64,
    pub step: f64,
    pub stop: f64,
}

/// The transient of one point: it stops at the input's delay threshold plus the expected
/// delay plus ten expected output transitions, the part after the threshold stretched by
/// `window`, and never before the input edge ends.
pub fn point_times(shape: &Shape, thresholds: &Thresholds, input_edge: Edge, request: &PointRequest) -> Result<PointTimes> {
    let scale = shape.scale(request.slew, thresholds, input_edge)?;
    let threshold = T_START + shape.threshold_time(thresholds, input_edge)? * scale;
    let edge_end = T_START + shape.end() * scale;
    let step = nldm_step(request.slew / thresholds.slew_derate, request.expected_transition);
    let wait = request.expected_delay.max(0.0) + 10.0 * request.expected_transition;
    let stop = (threshold + request.window * wait).max(edge_end);
    Ok(PointTimes { scale, threshold, edge_end, step, stop })
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PointRequest {
    pub slew: f64,
    pub load: f64,
    pub expected_transition: f64,
    pub expected_delay: f64,
    /// 1 for the first run of a point; a point whose output had not finished by the stop runs
    /// again with a longer window.
    pub window: f64,
}

impl PointRequest {
    /// A first run of a point.
    pub fn new(slew: f64, load: f64, expected_delay: f64, expected_transition: f64) -> PointRequest {
        PointRequest { slew, load, expected_transition, expected_delay, window: 1.0 }
    }
}

/// A window this many times longer after the threshold is what a point whose output had not
/// finished gets on its second run.
pub const LONGER_WINDOW: f64 = 4.0;

pub fn job(name: &str, bench: &Bench, points: &[PointRequest]) -> Result<Job> {
    job_with(name, bench, points, input_edge()?)
}

/// A delay deck driven by another input edge than the declared one.
pub fn job_with(name: &str, bench: &Bench, points: &[PointRequest], shape: &Shape) -> Result<Job> {
    let Some(output_edge) = bench.output_edge()? else {
        bail!("{name}: the output does not follow {} in this state", bench.pin);
    };
    render(name, bench, ArcKind::Combinational, output_edge, points, shape)
}

/// The delay deck of one arc of any kind. An enable arc runs as a combinational one, its output
/// held at the other rail before the edge by the bench's hold resistor; a disable arc runs in
/// three_state_disable.sp with the output pulled through DISABLE_PULL.
pub fn arc_job(name: &str, arc: &Arc, bench: &Bench, points: &[PointRequest]) -> Result<Job> {
    match arc.kind {
        ArcKind::Combinational => job(name, bench, points),
        kind => {
            if bench.hold_rail(&bench.state)?.is_none() {
                bail!("{name}: {} does not switch the driver of {} in this state", bench.pin, bench.cell.name());
            }
            render(name, bench, kind, arc.output_edge, points, input_edge()?)
        }
    }
}

fn render(name: &str, bench: &Bench, kind: ArcKind, output_edge: Edge, points: &[PointRequest], shape: &Shape) -> Result<Job> {
    let mut globals = if kind == ArcKind::Disable { bench.globals_with_hold(DISABLE_PULL)? } else { bench.globals()? };
    let thresholds = bench.thresholds;
    let vdd = bench.corner.vdd;
    let (first, second) = thresholds.slew_crossings(output_edge, vdd);
    let side_levels = bench.side_levels(&bench.state)?;
    globals.insert("t_start_ns".to_string(), format!("{}", T_START * 1e9));
    globals.insert("edge_end".to_string(), format!("{}", shape.end()));
    globals.insert("edge_points".to_string(), shape.pwl_arguments());

    let mut point_fields = Vec::new();
    let mut records = Vec::new();
    for (index, point) in points.iter().enumerate() {
        let mut times = point_times(shape, thresholds, bench.input_edge, point)?;
        if kind == ArcKind::Disable {
            times.step *= DISABLE_STEP_SHARE;
        }
        check_steps(name, times.step, times.stop)?;
        let mut fields = vars([
            ("index", index.to_string()),
            // the scale in ns keeps the source's derivatives moderate
            ("scale", spice(times.scale * 1e9)),
            ("load", spice(point.load)),
            ("step", spice(times.step)),
            ("stop", spice(times.stop)),
            ("v_input", format!("{}", thresholds.input(bench.input_edge) / 100.0 * vdd)),
            ("v_output", format!("{}", thresholds.output(output_edge) / 100.0 * vdd)),
            ("input_edge", bench.input_edge.name().to_string()),
            ("output_edge", output_edge.name().to_string()),
            ("v_slew_first", format!("{first}")),
            ("v_slew_second", format!("{second}")),
            ("side_levels", side_levels.clone()),
        ]);
        if kind == ArcKind::Disable {
            fields.insert("toward".to_string(), if output_edge == Edge::Rise { "+" } else { "-" }.to_string());
            fields.insert("move".to_string(), format!("{}", DISABLE_MOVE * vdd));
        }
        point_fields.push(fields);
        records.push(format!("delay_{index}"));
        records.push(format!("transition_{index}"));
    }
    first_point(&mut globals, &point_fields);
    let (template, levels) = match kind {
        ArcKind::Disable => {
            globals.insert("move_share".to_string(), format!("{DISABLE_MOVE}"));
            (THREE_STATE_DISABLE, (0..points.len()).map(|index| format!("level_{index}")).collect())
        }
        _ => (NLDM, Vec::new()),
    };
    let deck = template.render(&globals, &point_fields).with_context(|| name.to_string())?;
    let may_fail = records.clone();
    records.extend(levels);
    Ok(Job { name: name.to_string(), deck, may_fail, records, points: points.len() })
}

/// Samples of the points of one delay deck; None for a point whose output had not crossed
/// its thresholds by the stop, so that its `meas` failed.
pub fn samples_or_short(records: &Records, count: usize, thresholds: &Thresholds) -> Result<Vec<Option<Sample>>> {
    (0..count)
        .map(|index| {
            let (Some(&delay), Some(&measured)) = (records.get(&format!("delay_{index}")), records.get(&format!("transition_{index}"))) else {
                return Ok(None);
            };
            if !(measured > 0.0) {
                bail!("transition_{index} is {measured:e}, not a positive time");
            }
            Ok(Some(Sample { delay, transition: thresholds.table_slew(measured) }))
        })
        .collect()
}

/// Samples of the points of one delay deck, every point finished.
pub fn samples_from(records: &Records, count: usize, thresholds: &Thresholds) -> Result<Vec<Sample>> {
    samples_or_short(records, count, thresholds)?
        .into_iter()
        .enumerate()
        .map(|(index, sample)| sample.ok_or_else(|| anyhow!("point {index}: the output had not crossed its thresholds by the stop")))
        .collect()
}

/// Screens every side state of every arc at the four table corners and the reference point,
/// groups the states of each pin, and builds and refines the tables of each group's slowest
/// state until every centre passes or the axes are full.
#[allow(clippy::too_many_arguments)]
pub fn characterise(
    pool: &Pool,
    corner: &Corner,
    thresholds: &Thresholds,
    cells: &[CellSpec],
    reference: &ReferencePoint,
    slews: &[f64],
    loads_of: &dyn Fn(&CellSpec) -> Vec<f64>,
) -> Result<Characterised> {
    let mut every = Vec::new();
    for index in 0..cells.len() {
        every.extend(arcs_of(cells, index)?);
    }
    let mut work: Vec<ArcTables> = every.iter().map(|arc| ArcTables::new(slews.to_vec(), loads_of(&cells[arc.cell]))).collect();

    // screening
    let requests: Vec<Vec<(f64, f64)>> = work
        .iter()
        .zip(&every)
        .map(|(tables, arc)| {
            let (s0, s1) = (tables.slews[0], *tables.slews.last().unwrap());
            let (l0, l1) = (tables.loads[0], *tables.loads.last().unwrap());
            vec![(s0, l0), (s0, l1), (s1, l0), (s1, l1), (reference.slew(arc.input_edge), reference.load())]
        })
        .collect();
    let rough: Vec<Option<Expected>> = every.iter().map(|_| None).collect();
    run_points(pool, corner, thresholds, cells, &every, &rough, &mut work, &requests, "screen")?;

    // groups
    let samples_of = |arc_index: usize| -> Result<Vec<Sample>> {
        requests[arc_index]
            .iter()
            .map(|&(slew, load)| {
                work[arc_index].sample(slew, load).ok_or_else(|| anyhow!("{} was not screened at {slew:e} s, {load:e} F", every[arc_index].label(cells)))
            })
            .collect()
    };
    let (mut chosen, groups) = plan(cells, &every, &samples_of)?;
    // an enable or disable arc has one side state for each output edge, so it is not grouped
    chosen.extend(every.iter().enumerate().filter(|(_, arc)| arc.kind != ArcKind::Combinational).map(|(index, _)| index));

    // tables of each group's slowest states
    let arcs: Vec<Arc> = chosen.iter().map(|&index| every[index].clone()).collect();
    let mut work: Vec<ArcTables> = chosen.iter().map(|&index| work[index].clone()).collect();
    let mut expected = Vec::new();
    for tables in &work {
        let (s0, s1) = (tables.slews[0], *tables.slews.last().unwrap());
        let (l0, l1) = (tables.loads[0], *tables.loads.last().unwrap());
        let corners = |quantity: fn(&Sample) -> f64| -> Result<Table2> {
            let value = |slew, load| tables.sample(slew, load).map(|sample| quantity(&sample));
            let (a, b, c, d) = (value(s0, l0), value(s0, l1), value(s1, l0), value(s1, l1));
            let (Some(a), Some(b), Some(c), Some(d)) = (a, b, c, d) else { bail!("screening left a corner empty") };
            Table2::new(vec![s0, s1], vec![l0, l1], vec![vec![a, b], vec![c, d]])
        };
        expected.push(Some(Expected { delay: corners(|sample| sample.delay)?, transition: corners(|sample| sample.transition)? }));
    }

    let labels: Vec<String> = arcs.iter().map(|arc| arc.label(cells)).collect();
    let limits: Vec<AxisLimits> = arcs.iter().map(|arc| arc.kind.limits()).collect();
    refine(&mut work, &labels, Checks::Centres, &limits, &mut |work, requests, stage| {
        run_points(pool, corner, thresholds, cells, &arcs, &expected, work, requests, stage)
    })?;
    Ok(Characterised { arcs, tables: work, groups })
}

/// An arc's expected delay and transition over the table, from its screening corners.
pub struct Expected {
    pub delay: Table2,
    pub transition: Table2,
}

/// Runs the requested points of every arc as one deck per arc. A point whose step was too
/// coarse for its measured transition runs again with that transition, and a point whose output
/// had not finished by the stop runs again with a window `LONGER_WINDOW` times longer; a point
/// that needs both, or still misses on its second run, fails. `expected` holds each arc's
/// expected delay and transition, or None where a rough guess from the load must do.
#[allow(clippy::too_many_arguments)]
fn run_points(
    pool: &Pool,
    corner: &Corner,
    thresholds: &Thresholds,
    cells: &[CellSpec],
    arcs: &[Arc],
    expected: &[Option<Expected>],
    work: &mut [ArcTables],
    requests: &[Vec<(f64, f64)>],
    stage: &str,
) -> Result<()> {
    let mut pending: Vec<Vec<PointRequest>> = requests
        .iter()
        .zip(expected.iter().zip(arcs))
        .map(|(points, (expected, arc))| {
            points
                .iter()
                .map(|&(slew, load)| match expected {
                    Some(expected) => PointRequest::new(slew, load, expected.delay.lookup(slew, load).max(0.0), expected.transition.lookup(slew, load).max(1e-12)),
                    None => {
                        let guess = screening_guess(&cells[arc.cell], slew, load);
                        PointRequest::new(slew, load, guess, guess)
                    }
                })
                .collect()
        })
        .collect();

    for attempt in 0..2 {
        let mut jobs = Vec::new();
        let mut owners = Vec::new();
        for (index, points) in pending.iter().enumerate() {
            if points.is_empty() {
                continue;
            }
            let arc = &arcs[index];
            let bench = Bench {
                corner,
                thresholds,
                cell: &cells[arc.cell],
                pin: arc.pin.clone(),
                input_edge: arc.input_edge,
                state: arc.state.clone(),
            };
            let name = format!(
                "nldm_{}_{}_{}_{}{}_{stage}{}",
                cells[arc.cell].name(),
                arc.pin,
                arc.output_edge.name(),
                state_code(&arc.state),
                match arc.kind {
                    ArcKind::Combinational => "",
                    ArcKind::Enable => "_enable",
                    ArcKind::Disable => "_disable",
                },
                if attempt > 0 { "_again" } else { "" }
            );
            jobs.push(arc_job(&name, arc, &bench, points)?);
            owners.push(index);
        }
        if jobs.is_empty() {
            return Ok(());
        }
        let results = pool.run(&jobs)?;

        let mut again: Vec<Vec<PointRequest>> = (0..pending.len()).map(|_| Vec::new()).collect();
        for (owner, records) in owners.iter().zip(&results) {
            let points = &pending[*owner];
            let label = arcs[*owner].label(cells);
            let samples = samples_or_short(records, points.len(), thresholds).with_context(|| format!("{label} {stage}"))?;
            for (point, sample) in points.iter().zip(samples) {
                match judge_point(point, sample, thresholds, attempt > 0).with_context(|| label.clone())? {
                    Judged::Kept(sample) => {
                        work[*owner].samples.insert(key(point.slew, point.load), sample);
                    }
                    Judged::Again(request) => again[*owner].push(request),
                }
            }
        }
        pending = again;
    }
    if pending.iter().any(|points| !points.is_empty()) {
        bail!("a delay point was left without a sample after its second run");
    }
    Ok(())
}

/// What becomes of one simulated delay point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Judged {
    Kept(Sample),
    Again(PointRequest),
}

/// Keeps a point, or asks for it again: with a window `LONGER_WINDOW` times longer where its
/// output had not crossed its thresholds by the stop (`sample` is None), and with the measured
/// transition and delay where its step was more than twice as coarse as that transition asks.
/// On a second run (`again`) either is an error.
pub fn judge_point(point: &PointRequest, sample: Option<Sample>, thresholds: &Thresholds, again: bool) -> Result<Judged> {
    let Some(sample) = sample else {
        if again {
            bail!(
                "at {:e} s, {:e} F the output had not crossed its thresholds by the stop, even with a window {} times longer",
                point.slew,
                point.load,
                point.window
            );
        }
        return Ok(Judged::Again(PointRequest { window: point.window * LONGER_WINDOW, ..*point }));
    };
    let edge = point.slew / thresholds.slew_derate;
    let measured = sample.transition / thresholds.slew_derate;
    if nldm_step(edge, point.expected_transition) > 2.0 * nldm_step(edge, measured) {
        if again {
            bail!("at {:e} s, {:e} F the step is still too coarse for a {:e} s transition", point.slew, point.load, measured);
        }
        return Ok(Judged::Again(PointRequest { expected_transition: measured, expected_delay: sample.delay, ..*point }));
    }
    Ok(Judged::Kept(sample))
}

/// The expected transition of an arc at a point, from its finished tables.
pub fn expected_transition(tables: &ArcTables, slew: f64, load: f64) -> Option<f64> {
    let (_, transition) = tables.tables().ok()?;
    Some(transition.lookup(slew, load))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::measure::grid::{mid_edges, refine_round, split_axis, Axis, CellMiss, AXIS_STEPS, LOAD_OFFSET, SLEW_OFFSET};
    use crate::measure::table::offset_middle;

    fn axes() -> (Vec<f64>, Vec<f64>) {
        let slews = crate::measure::table::offset_axis(0.0186e-9, 2.5074e-9, SLEW_OFFSET, &AXIS_STEPS);
        let loads = crate::measure::table::offset_axis(1e-15, 0.3e-12, LOAD_OFFSET, &AXIS_STEPS);
        (slews, loads)
    }

    fn simulator(function: impl Fn(f64, f64) -> Sample) -> impl FnMut(&mut [ArcTables], &[Vec<(f64, f64)>], &str) -> Result<()> {
        move |work, requests, _stage| {
            for (tables, points) in work.iter_mut().zip(requests) {
                for &(slew, load) in points {
                    tables.samples.insert(key(slew, load), function(slew, load));
                }
            }
            Ok(())
        }
    }

    fn ebufn(three_state: &str) -> CellSpec {
        let netlist = ".subckt sg13g2_ebufn_2 Z A TE_B VDD VSS\nXN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n\n.ends\n";
        let inputs = vec!["A".to_string(), "TE_B".to_string()];
        CellSpec {
            netlist: crate::kit::CellNetlist::read(netlist, "sg13g2_ebufn_2").unwrap(),
            area: 18.144,
            output: "Z".to_string(),
            function: crate::logic::Expr::parse("A").unwrap(),
            function_text: "A".to_string(),
            three_state: Some(crate::measure::ThreeState::parse(three_state, &inputs).unwrap()),
            inputs,
            max_capacitance: 0.6,
        }
    }

    #[test]
    fn a_disable_deck_runs_at_a_quarter_of_the_enable_decks_step_and_three_state_arcs_take_wider_axes() {
        let cell = ebufn("TE_B");
        let corner = Corner { name: "typ_1p20V_25C".to_string(), section: "mos_tt".to_string(), vdd: 1.2, temp: 25.0 };
        let thresholds = thresholds();
        let arcs = three_state_arcs(&cell, 0).unwrap();
        let point = PointRequest::new(1.1084e-9, 42.354e-15, 0.0, 2e-9);
        let step_of = |kind: ArcKind| -> f64 {
            let arc = arcs.iter().find(|arc| arc.kind == kind && state_code(&arc.state) == "1").unwrap();
            let bench = Bench { corner: &corner, thresholds: &thresholds, cell: &cell, pin: arc.pin.clone(), input_edge: arc.input_edge, state: arc.state.clone() };
            let job = arc_job("test", arc, &bench, &[point]).unwrap();
            let line = job.deck.lines().find(|line| line.starts_with("tran ")).unwrap().to_string();
            line.split_whitespace().nth(1).unwrap().parse::<f64>().unwrap()
        };
        let (enable, disable) = (step_of(ArcKind::Enable), step_of(ArcKind::Disable));
        assert!((disable / enable - DISABLE_STEP_SHARE).abs() < 1e-6, "{disable:e} against {enable:e}");
        assert_eq!(ArcKind::Combinational.limits(), DELAY_LIMITS);
        assert_eq!((ArcKind::Enable.limits(), ArcKind::Disable.limits()), (THREE_STATE_LIMITS, THREE_STATE_LIMITS));
    }

    fn summary(arcs: &[Arc]) -> Vec<(String, ArcKind, Edge, Edge, String, Sense)> {
        arcs.iter().map(|arc| (arc.pin.clone(), arc.kind, arc.input_edge, arc.output_edge, state_code(&arc.state), arc.sense)).collect()
    }

    #[test]
    fn a_three_state_cell_has_its_data_arc_while_driven_and_enable_and_disable_arcs_from_its_expression() {
        use ArcKind::*;
        let cells = vec![ebufn("TE_B")];
        let arcs = arcs_of(&cells, 0).unwrap();
        let expected = vec![
            // A to Z only with TE_B low
            ("A".to_string(), Combinational, Edge::Rise, Edge::Rise, "0".to_string(), Sense::PositiveUnate),
            ("A".to_string(), Combinational, Edge::Fall, Edge::Fall, "0".to_string(), Sense::PositiveUnate),
            // TE_B falling enables: Z ends at A; TE_B rising disables: 0 to off is a rise
            ("TE_B".to_string(), Enable, Edge::Fall, Edge::Fall, "0".to_string(), Sense::NegativeUnate),
            ("TE_B".to_string(), Disable, Edge::Rise, Edge::Rise, "0".to_string(), Sense::PositiveUnate),
            ("TE_B".to_string(), Enable, Edge::Fall, Edge::Rise, "1".to_string(), Sense::NegativeUnate),
            ("TE_B".to_string(), Disable, Edge::Rise, Edge::Fall, "1".to_string(), Sense::PositiveUnate),
        ];
        assert_eq!(summary(&arcs), expected);

        // the same cell with an active-high enable: both input edges swap, the output edges stay
        let high = vec![ebufn("!TE_B")];
        let swapped: Vec<(String, ArcKind, Edge, Edge, String, Sense)> = summary(&arcs_of(&high, 0).unwrap());
        assert_eq!(swapped[0].4, "1");
        for ((pin, kind, input, output, state, sense), original) in swapped.iter().skip(2).zip(expected.iter().skip(2)) {
            assert_eq!((pin, kind, output, state), (&original.0, &original.1, &original.3, &original.4));
            assert_eq!(*input, original.2.opposite());
            let flipped = if *sense == Sense::PositiveUnate { Sense::NegativeUnate } else { Sense::PositiveUnate };
            assert_eq!(flipped, original.5);
        }
        assert_eq!(arcs[3].label(&cells), "sg13g2_ebufn_2/TE_B/Z/rise/0/three_state_disable");
    }

    fn run(function: impl Fn(f64, f64) -> Sample) -> ArcTables {
        let (slews, loads) = axes();
        let mut work = vec![ArcTables::new(slews, loads)];
        refine(&mut work, &["test".to_string()], Checks::Centres, &[DELAY_LIMITS], &mut simulator(function)).unwrap();
        work.remove(0)
    }

    #[test]
    fn a_bilinear_surface_needs_no_split() {
        let tables = run(|slew, load| Sample { delay: 20e-12 + 0.3 * slew + 2e3 * load + 1e9 * slew * load, transition: 10e-12 + 5e3 * load });
        assert_eq!((tables.slews.len(), tables.loads.len()), (7, 7));
        assert!(tables.miss.is_none());
        assert!(tables.worst_centre < 1e-6);
    }

    #[test]
    fn a_bend_in_slew_is_split_on_the_slew_axis_only() {
        let tables = run(|slew, load| Sample { delay: 1e-9 * (slew * 1e9).sqrt() * 0.1 + 2e3 * load, transition: 10e-12 + 5e3 * load });
        assert!(tables.slews.len() > 7 && tables.slews.len() <= DELAY_LIMITS.slews);
        assert_eq!(tables.loads.len(), 7);
        assert!(tables.miss.is_none(), "{:?}", tables.miss);
        assert!(tables.worst_centre <= 1.0);
    }

    #[test]
    fn a_kink_stops_the_slew_axis_at_twelve_and_the_load_axis_at_ten_and_is_listed() {
        // a corner between grid points that no bilinear patch follows
        let tables = run(|slew, load| {
            let kink = (slew - 0.3333e-9).abs() * 0.5 + (load - 0.04444e-12).abs() * 3e3;
            Sample { delay: 20e-12 + kink, transition: 10e-12 + kink }
        });
        assert_eq!(tables.slews.len(), 12);
        assert_eq!(tables.loads.len(), 10);
        let miss = tables.miss.expect("the kinked table must be listed as a miss");
        assert!(miss.starts_with("test: the cell centre at"), "{miss}");
    }

    #[test]
    fn the_worst_cell_gets_the_last_free_point_in_either_order() {
        // eleven slews leave room for one split; the cell with the larger miss must get it
        let slews: Vec<f64> = (0..11).map(|index| 1e-10 * (index + 1) as f64).collect();
        let loads = vec![1e-15, 2e-15, 4e-15];
        let function = |slew: f64, load: f64| -> Sample {
            // curvature in slew only, strong in the fifth interval and weaker in the second
            let bump = |centre: f64, height: f64| height * (-((slew - centre) / 0.03e-9).powi(2)).exp();
            let delay = 50e-12 + bump(0.55e-9, 40e-12) + bump(0.25e-9, 10e-12) + 1e3 * load;
            Sample { delay, transition: 20e-12 + 1e3 * load }
        };
        for order in [[(1, 0), (4, 0)], [(4, 0), (1, 0)]] {
            let mut tables = ArcTables::new(slews.clone(), loads.clone());
            let mut points: Vec<(f64, f64)> = tables.grid_points();
            for cell in order {
                points.extend(mid_edges(&tables, cell));
            }
            for (slew, load) in points {
                tables.samples.insert(key(slew, load), function(slew, load));
            }
            let weak = split_axis(&tables, (1, 0)).unwrap();
            let strong = split_axis(&tables, (4, 0)).unwrap();
            assert_eq!((weak, strong), (Axis::Slew, Axis::Slew));
            let failing: Vec<CellMiss> = order
                .iter()
                .map(|&cell| CellMiss { cell, at: (0.0, 0.0), ratio: if cell.0 == 4 { 3.0 } else { 1.5 }, quantity: 0, percent: 0.0 })
                .collect();
            assert!(refine_round(&mut tables, &failing, DELAY_LIMITS).unwrap());
            assert_eq!(tables.slews.len(), DELAY_LIMITS.slews);
            let added = offset_middle(slews[4], slews[5], SLEW_OFFSET);
            assert!(tables.slews.contains(&added), "order {order:?}: {:?}", tables.slews);
        }
    }

    use crate::measure::test_thresholds as thresholds;

    fn shape() -> Shape {
        // 20 percent at 1, 50 at 1.5, 80 at 2, the final rail at 4
        Shape::new(vec![(0.0, 0.0), (1.0, 0.2), (2.0, 0.8), (4.0, 1.0)]).unwrap()
    }

    #[test]
    fn a_point_stops_after_its_delay_and_ten_transitions_and_never_before_the_edge_ends() {
        let (shape, thresholds) = (shape(), thresholds());
        // 100 ps slew: the shape's unit is 100 ps, the threshold at 150 ps, the edge ends at 400 ps
        let request = PointRequest::new(100e-12, 1e-15, 80e-12, 20e-12);
        let times = point_times(&shape, &thresholds, Edge::Rise, &request).unwrap();
        assert!((times.scale - 100e-12).abs() < 1e-20);
        assert!((times.threshold - (T_START + 150e-12)).abs() < 1e-18);
        assert!((times.edge_end - (T_START + 400e-12)).abs() < 1e-18);
        assert!((times.stop - (T_START + 150e-12 + 280e-12)).abs() < 1e-18, "{:e}", times.stop);
        // a faster output waits for the edge's end
        let quick = point_times(&shape, &thresholds, Edge::Rise, &PointRequest::new(100e-12, 1e-15, 10e-12, 10e-12)).unwrap();
        assert_eq!(quick.stop, quick.edge_end);
        // a longer window stretches the part after the threshold
        let longer = point_times(&shape, &thresholds, Edge::Rise, &PointRequest { window: 4.0, ..request }).unwrap();
        assert!((longer.stop - (T_START + 150e-12 + 1120e-12)).abs() < 1e-18);
        // a falling input crosses its thresholds at the same shares of the mirrored edge
        let fall = point_times(&shape, &thresholds, Edge::Fall, &request).unwrap();
        assert!((fall.scale - times.scale).abs() < 1e-20 && (fall.threshold - times.threshold).abs() < 1e-20, "{fall:?}");
    }

    #[test]
    fn a_short_point_runs_again_with_a_longer_window_and_fails_on_its_second_run() {
        let thresholds = thresholds();
        let point = PointRequest::new(100e-12, 1e-15, 30e-12, 20e-12);
        assert_eq!(
            judge_point(&point, None, &thresholds, false).unwrap(),
            Judged::Again(PointRequest { window: LONGER_WINDOW, ..point })
        );
        let error = judge_point(&point, None, &thresholds, true).unwrap_err();
        assert!(error.to_string().contains("had not crossed"), "{error}");
        let kept = Sample { delay: 31e-12, transition: 21e-12 };
        assert_eq!(judge_point(&point, Some(kept), &thresholds, false).unwrap(), Judged::Kept(kept));
        assert_eq!(judge_point(&point, Some(kept), &thresholds, true).unwrap(), Judged::Kept(kept));
    }

    #[test]
    fn a_step_just_past_twice_too_coarse_runs_again_and_one_just_inside_is_kept() {
        let thresholds = thresholds();
        // a 1 ns slew: the step is the expected transition over 20 where that is the faster
        let point = PointRequest::new(1e-9, 1e-15, 30e-12, 100e-12);
        let inside = Sample { delay: 40e-12, transition: 50.5e-12 };
        let past = Sample { delay: 40e-12, transition: 49.5e-12 };
        assert_eq!(judge_point(&point, Some(inside), &thresholds, false).unwrap(), Judged::Kept(inside));
        assert_eq!(
            judge_point(&point, Some(past), &thresholds, false).unwrap(),
            Judged::Again(PointRequest { expected_transition: 49.5e-12, expected_delay: 40e-12, ..point })
        );
        assert!(judge_point(&point, Some(past), &thresholds, true).is_err());
    }

    fn screened(side: bool, sense: Sense, delay: f64) -> Screened {
        let state: State = [("B".to_string(), side)].into_iter().collect();
        let samples = vec![Sample { delay, transition: 50e-12 }; 5];
        Screened { state, sense, samples: [(Edge::Rise, samples.clone()), (Edge::Fall, samples)].into_iter().collect() }
    }

    #[test]
    fn states_just_inside_half_the_bound_group_and_just_outside_do_not() {
        // half the bound is 2.5 percent, or 1 ps for delays under 40 ps
        for (other, together) in [(102.4e-12, true), (102.6e-12, false), (20.9e-12, true), (21.1e-12, false)] {
            let leader = if other > 50e-12 { 100e-12 } else { 20e-12 };
            let states = vec![screened(false, Sense::PositiveUnate, leader), screened(true, Sense::PositiveUnate, other)];
            let groups = group_states(&states);
            assert_eq!(groups.len() == 1, together, "{leader:e} and {other:e}: {groups:?}");
        }
        // one transition point just outside keeps them apart
        let mut apart = screened(true, Sense::PositiveUnate, 100e-12);
        apart.samples.get_mut(&Edge::Fall).unwrap()[2].transition = 51.3e-12;
        assert_eq!(group_states(&[screened(false, Sense::PositiveUnate, 100e-12), apart]).len(), 2);
        // states of opposite sense never share a group
        let states = vec![screened(false, Sense::PositiveUnate, 100e-12), screened(true, Sense::NegativeUnate, 100e-12)];
        assert_eq!(group_states(&states).len(), 2);
    }

    #[test]
    fn the_slowest_state_leads_and_is_chosen_in_either_order() {
        for delays in [[100e-12, 102e-12], [102e-12, 100e-12]] {
            let states: Vec<Screened> = delays.iter().enumerate().map(|(index, delay)| screened(index == 1, Sense::NegativeUnate, *delay)).collect();
            let slow = if delays[0] > delays[1] { 0 } else { 1 };
            let groups = group_states(&states);
            assert_eq!(groups, vec![vec![slow, 1 - slow]]);
            assert_eq!(slowest(&states, &[0, 1], Edge::Rise), Some(slow));
            assert_eq!(slowest(&states, &[1, 0], Edge::Fall), Some(slow));
        }
        assert_eq!(slowest(&[], &[], Edge::Rise), None);
    }

    #[test]
    fn the_split_rule_picks_the_axis_that_bends() {
        let slews = vec![1e-10, 2e-10, 3e-10];
        let loads = vec![1e-15, 2e-15, 3e-15];
        for (bend_in_slew, expected) in [(true, Axis::Slew), (false, Axis::Load)] {
            let mut tables = ArcTables::new(slews.clone(), loads.clone());
            let function = |slew: f64, load: f64| -> Sample {
                let (x, y) = if bend_in_slew { (slew / 1e-10, load / 1e-15) } else { (load / 1e-15, slew / 1e-10) };
                Sample { delay: 1e-12 * (10.0 * x * x + y), transition: 5e-12 }
            };
            let mut points = tables.grid_points();
            points.extend(mid_edges(&tables, (0, 0)));
            for (slew, load) in points {
                tables.samples.insert(key(slew, load), function(slew, load));
            }
            assert_eq!(split_axis(&tables, (0, 0)), Some(expected));
        }
    }
}
