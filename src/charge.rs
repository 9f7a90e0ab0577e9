// Charge model of the front end over whole clock periods, with ideal switches, op-amp and output CMFB.

use anyhow::{Result, bail, ensure};

// NETWORK

type Node = usize;

const GROUND: Node = 0;
const AGND: Node = 1;
const REFERENCE: Node = 2;

/// Capacitors between named nodes, with ground, V_AGND and V_R as fixed nodes
struct Network {
    names: Vec<&'static str>,
    capacitors: Vec<(Node, Node, f64)>,
}

impl Network {
    fn new() -> Network {
        Network {
            names: vec!["0", "v_agnd", "v_r"],
            capacitors: Vec::new(),
        }
    }

    fn node(&mut self, name: &'static str) -> Node {
        self.names.push(name);
        self.names.len() - 1
    }

    fn capacitor(&mut self, a: Node, b: Node, farads: f64) {
        self.capacitors.push((a, b, farads));
    }
}

/// One switch state: the closed switches and the op-amp's input offset
struct State {
    closed: Vec<(Node, Node)>,
    offset: f64,
}

/// The ideal op-amp holds V(inp) - V(inn) at the state's offset and, with the ideal output CMFB,
/// V(outp) + V(outn) at 2 V_AGND. Nothing holds the summing nodes' common mode
#[derive(Clone, Copy)]
struct Amplifier {
    inp: Node,
    inn: Node,
    outp: Node,
    outn: Node,
}

fn islands(count: usize, closed: &[(Node, Node)]) -> Vec<usize> {
    let mut parent: Vec<usize> = (0..count).collect();
    fn root(parent: &mut [usize], mut node: usize) -> usize {
        while parent[node] != node {
            parent[node] = parent[parent[node]];
            node = parent[node];
        }
        node
    }
    for &(a, b) in closed {
        let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
        // fixed nodes stay roots, so an island that holds one is driven by it
        if ra < rb {
            parent[rb] = ra;
        } else {
            parent[ra] = rb;
        }
    }
    (0..count).map(|node| root(&mut parent, node)).collect()
}

/// Node voltages after the switches take a new state, charge being conserved on every floating island
fn step(network: &Network, amplifier: Amplifier, state: &State, voltages: &[f64]) -> Result<Vec<f64>> {
    let count = network.names.len();
    let island = islands(count, &state.closed);
    for (a, b) in [(GROUND, AGND), (GROUND, REFERENCE), (AGND, REFERENCE)] {
        ensure!(
            island[a] != island[b],
            "switches short {} to {}",
            network.names[a],
            network.names[b]
        );
    }
    for output in [amplifier.outp, amplifier.outn] {
        ensure!(
            island[output] > REFERENCE,
            "a switch ties the op-amp output {} to a fixed node",
            network.names[output]
        );
    }
    ensure!(
        island[amplifier.outp] != island[amplifier.outn],
        "a switch shorts the op-amp outputs"
    );

    // one unknown for every island without a fixed node
    let mut unknown = vec![usize::MAX; count];
    let mut roots = Vec::new();
    for node in 0..count {
        let root = island[node];
        if root > REFERENCE && unknown[root] == usize::MAX {
            unknown[root] = roots.len();
            roots.push(root);
        }
    }
    let size = roots.len();
    let mut matrix = vec![vec![0.0; size]; size];
    let mut rhs = vec![0.0; size];

    // charge on each island, before and after
    let fixed = [0.0, voltages[AGND], voltages[REFERENCE]];
    for &(a, b, farads) in &network.capacitors {
        for (near, far) in [(a, b), (b, a)] {
            let row = island[near];
            if row <= REFERENCE || island[far] == row {
                continue;
            }
            let row = unknown[row];
            rhs[row] += farads * (voltages[near] - voltages[far]);
            matrix[row][row] += farads;
            match island[far] {
                root if root <= REFERENCE => rhs[row] += farads * fixed[root],
                root => matrix[row][unknown[root]] -= farads,
            }
        }
    }

    // the op-amp replaces the charge rows of its output islands
    let row_p = unknown[island[amplifier.outp]];
    let row_n = unknown[island[amplifier.outn]];
    matrix[row_p] = vec![0.0; size];
    matrix[row_p][unknown[island[amplifier.inp]]] += 1.0;
    matrix[row_p][unknown[island[amplifier.inn]]] -= 1.0;
    rhs[row_p] = state.offset;
    matrix[row_n] = vec![0.0; size];
    matrix[row_n][row_p] = 1.0;
    matrix[row_n][row_n] = 1.0;
    rhs[row_n] = 2.0 * voltages[AGND];

    let solved = solve(matrix, rhs)?;
    Ok((0..count)
        .map(|node| match island[node] {
            root if root <= REFERENCE => fixed[root],
            root => solved[unknown[root]],
        })
        .collect())
}

fn solve(mut matrix: Vec<Vec<f64>>, mut rhs: Vec<f64>) -> Result<Vec<f64>> {
    let size = rhs.len();

    // charge rows are in farads and the op-amp rows are pure numbers
    for (row, value) in matrix.iter_mut().zip(rhs.iter_mut()) {
        let largest = row.iter().fold(0.0_f64, |m, v| m.max(v.abs()));
        if !(largest > 0.0) {
            bail!("a floating node has no capacitance to hold its charge");
        }
        row.iter_mut().for_each(|entry| *entry /= largest);
        *value /= largest;
    }
    for column in 0..size {
        let pivot = (column..size)
            .max_by(|&a, &b| matrix[a][column].abs().total_cmp(&matrix[b][column].abs()))
            .unwrap();
        if !(matrix[pivot][column].abs() > 1e-12) {
            bail!("a floating node has no capacitance to hold its charge");
        }
        matrix.swap(column, pivot);
        rhs.swap(column, pivot);
        for row in column + 1..size {
            let factor = matrix[row][column] / matrix[column][column];
            for k in column..size {
                matrix[row][k] -= factor * matrix[column][k];
            }
            rhs[row] -= factor * rhs[column];
        }
    }
    let mut x = vec![0.0; size];
    for row in (0..size).rev() {
        let sum: f64 = (row + 1..size).map(|k| matrix[row][k] * x[k]).sum();
        x[row] = (rhs[row] - sum) / matrix[row][row];
    }
    Ok(x)
}

// FRONT END

/// The sensor, its wiring and the integrator, in farads and volts
#[derive(Clone, Copy, Debug)]
pub struct FrontEnd {
    pub c_s0: f64,
    pub delta_c: f64,
    /// wiring of the proof mass, plate 1 (C_S1) and plate 2 (C_S2)
    pub wiring: [f64; 3],
    pub c_f: f64,
    pub c_fb: f64,
    pub c_c: f64,
    pub v_agnd: f64,
    pub v_r: f64,
}

/// How the sensor reaches the summing nodes
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Connection {
    /// Proof mass excited, both fixed plates swapped between the summing nodes every phase
    Chosen,
    /// Fixed plates excited in antiphase, the proof mass steered between the summing nodes
    Rejected,
}

/// The op-amp's input offset, constant or reversed by the chopper with every phase
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Offset {
    Unchopped(f64),
    Chopped(f64),
}

/// The clock levels of one state, in the order phi1, phi1d, phi2, phi2d
const PERIOD: [[bool; 4]; 8] = [
    [true, false, false, false],
    [true, true, false, false],
    [false, true, false, false],
    [false, false, false, false],
    [false, false, true, false],
    [false, false, true, true],
    [false, false, false, true],
    [false, false, false, false],
];

/// The states whose end is a sampling edge (phi1 and phi2 falling)
const SAMPLING: [usize; 2] = [1, 5];

/// V_o1 at the two sampling edges of the last period
#[derive(Clone, Copy, Debug)]
pub struct Settled {
    pub phase_1: f64,
    pub phase_2: f64,
    /// change of the period average over the last period
    pub drift: f64,
    /// largest |V_o1| in any state of the last period
    pub peak: f64,
}

impl Settled {
    pub fn average(&self) -> f64 {
        (self.phase_1 + self.phase_2) / 2.0
    }
}

struct Built {
    network: Network,
    amplifier: Amplifier,
    states: Vec<State>,
}

fn build(front: &FrontEnd, connection: Connection, offset: Offset) -> Result<Built> {
    for (name, value) in [
        ("C_S0", front.c_s0),
        ("mass wiring", front.wiring[0]),
        ("plate 1 wiring", front.wiring[1]),
        ("plate 2 wiring", front.wiring[2]),
        ("C_f", front.c_f),
        ("C_FB", front.c_fb),
    ] {
        ensure!(value.is_finite() && value > 0.0, "{name} = {value} F must be positive");
    }
    ensure!(
        front.c_c.is_finite() && front.c_c >= 0.0,
        "C_c = {} F must not be negative",
        front.c_c
    );
    ensure!(
        front.delta_c.is_finite() && front.delta_c.abs() < front.c_s0,
        "delta C = {} F must lie inside +/- C_S0",
        front.delta_c
    );
    ensure!(
        front.v_agnd.is_finite() && front.v_r.is_finite(),
        "V_AGND and V_R must be voltages"
    );

    let mut network = Network::new();
    let sum_p = network.node("sum_p");
    let sum_n = network.node("sum_n");
    let outp = network.node("outp");
    let outn = network.node("outn");
    let amplifier = Amplifier {
        inp: sum_p,
        inn: sum_n,
        outp,
        outn,
    };
    let (c_s1, c_s2) = (front.c_s0 + front.delta_c, front.c_s0 - front.delta_c);

    // integrator: C_f always, C_FB as two halves in ping-pong, each reset while it is not in use
    network.capacitor(sum_p, outp, front.c_f);
    network.capacitor(sum_n, outn, front.c_f);
    let mut halves = Vec::new();
    for (name_top, name_bottom, sum, out) in [
        ("half_a_top_p", "half_a_bottom_p", sum_p, outp),
        ("half_a_top_n", "half_a_bottom_n", sum_n, outn),
        ("half_b_top_p", "half_b_bottom_p", sum_p, outp),
        ("half_b_top_n", "half_b_bottom_n", sum_n, outn),
    ] {
        let top = network.node(name_top);
        let bottom = network.node(name_bottom);
        network.capacitor(top, bottom, front.c_fb / 2.0);
        halves.push((top, bottom, sum, out));
    }

    let mut states = Vec::new();
    let mut chopper_first = false;
    let sensor = Sensor::new(&mut network, connection, c_s1, c_s2, front, sum_p, sum_n);
    for clocks in PERIOD {
        let [phi1, phi1d, phi2, phi2d] = clocks;
        if phi1d {
            chopper_first = true;
        }
        if phi2d {
            chopper_first = false;
        }
        let mut closed = sensor.closed(phi1, phi1d, phi2, phi2d);
        for (index, &(top, bottom, sum, out)) in halves.iter().enumerate() {
            let (near, far) = if index < 2 { (phi1, phi1d) } else { (phi2, phi2d) };
            let reset = !near && !far;
            if near {
                closed.push((top, sum));
            }
            if far {
                closed.push((bottom, out));
            }
            if reset {
                closed.push((top, AGND));
                closed.push((bottom, AGND));
            }
        }
        let offset = match offset {
            Offset::Unchopped(volts) => volts,
            Offset::Chopped(volts) if chopper_first => volts,
            Offset::Chopped(volts) => -volts,
        };
        states.push(State { closed, offset });
    }
    Ok(Built {
        network,
        amplifier,
        states,
    })
}

/// The sensor nodes and their switches for one connection
struct Sensor {
    connection: Connection,
    excited: Node,
    first: Node,
    second: Node,
    /// drive sides of the two C_c, when there are any
    drives: Option<(Node, Node)>,
    sum_p: Node,
    sum_n: Node,
}

impl Sensor {
    fn new(
        network: &mut Network,
        connection: Connection,
        c_s1: f64,
        c_s2: f64,
        front: &FrontEnd,
        sum_p: Node,
        sum_n: Node,
    ) -> Sensor {
        let mass = network.node("mass");
        let plate_1 = network.node("plate_1");
        let plate_2 = network.node("plate_2");
        network.capacitor(mass, plate_1, c_s1);
        network.capacitor(mass, plate_2, c_s2);
        for (node, wiring) in [mass, plate_1, plate_2].into_iter().zip(front.wiring) {
            network.capacitor(node, GROUND, wiring);
        }
        let drives = (front.c_c > 0.0).then(|| {
            let drive_p = network.node("cc_drive_p");
            let drive_n = network.node("cc_drive_n");
            network.capacitor(sum_p, drive_p, front.c_c);
            network.capacitor(sum_n, drive_n, front.c_c);
            (drive_p, drive_n)
        });
        let (excited, first, second) = match connection {
            Connection::Chosen => (mass, plate_1, plate_2),
            Connection::Rejected => (plate_1, mass, plate_2),
        };
        Sensor {
            connection,
            excited,
            first,
            second,
            drives,
            sum_p,
            sum_n,
        }
    }

    fn closed(&self, phi1: bool, phi1d: bool, phi2: bool, phi2d: bool) -> Vec<(Node, Node)> {
        let mut closed = Vec::new();
        match self.connection {
            Connection::Chosen => {
                // the mass rises in phase 1 and falls in phase 2; C_c moves the other way
                if phi1 {
                    closed.extend([(self.first, self.sum_p), (self.second, self.sum_n)]);
                }
                if phi2 {
                    closed.extend([(self.first, self.sum_n), (self.second, self.sum_p)]);
                }
                if phi1d {
                    closed.push((self.excited, REFERENCE));
                    closed.extend(self.drives.iter().flat_map(|&(p, n)| [(p, AGND), (n, AGND)]));
                }
                if phi2d {
                    closed.push((self.excited, AGND));
                    closed.extend(self.drives.iter().flat_map(|&(p, n)| [(p, REFERENCE), (n, REFERENCE)]));
                }
            }
            Connection::Rejected => {
                // plate 1 rises and plate 2 falls in phase 1; the mass goes to sum_p, then sum_n
                if phi1 {
                    closed.push((self.first, self.sum_p));
                }
                if phi2 {
                    closed.push((self.first, self.sum_n));
                }
                if phi1d {
                    closed.extend([(self.excited, REFERENCE), (self.second, AGND)]);
                }
                if phi2d {
                    closed.extend([(self.excited, AGND), (self.second, REFERENCE)]);
                }
                closed.extend(self.drives.iter().flat_map(|&(p, n)| [(p, AGND), (n, AGND)]));
            }
        }
        closed
    }
}

/// Runs whole periods from every node at V_AGND and returns V_o1 at the sampling edges
pub fn settle(front: &FrontEnd, connection: Connection, offset: Offset, periods: usize) -> Result<Settled> {
    ensure!(periods >= 2, "{periods} periods: at least two are needed for the drift");
    let built = build(front, connection, offset)?;
    let mut voltages = vec![front.v_agnd; built.network.names.len()];
    voltages[GROUND] = 0.0;
    voltages[REFERENCE] = front.v_r;

    let mut samples = [0.0; 2];
    let mut last_average = f64::NAN;
    let mut drift = f64::NAN;
    let mut peak = 0.0;
    for _ in 0..periods {
        peak = 0.0_f64;
        for (index, state) in built.states.iter().enumerate() {
            voltages = step(&built.network, built.amplifier, state, &voltages)?;
            let output = voltages[built.amplifier.outp] - voltages[built.amplifier.outn];
            peak = peak.max(output.abs());
            if let Some(edge) = SAMPLING.iter().position(|&sampling| sampling == index) {
                samples[edge] = output;
            }
        }
        let average = (samples[0] + samples[1]) / 2.0;
        drift = average - last_average;
        last_average = average;
    }
    Ok(Settled {
        phase_1: samples[0],
        phase_2: samples[1],
        drift,
        peak,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const FF: f64 = 1e-15;
    const PF: f64 = 1e-12;

    fn plan(delta_c: f64) -> FrontEnd {
        FrontEnd {
            c_s0: 100.0 * FF,
            delta_c,
            wiring: [10.0 * PF; 3],
            c_f: 1.0 * PF,
            c_fb: 1.0 * PF,
            c_c: 100.0 * FF,
            v_agnd: 1.05,
            v_r: 1.55,
        }
    }

    fn output(front: FrontEnd, connection: Connection, offset: Offset) -> Settled {
        settle(&front, connection, offset, 80).unwrap()
    }

    fn still(front: FrontEnd, connection: Connection) -> f64 {
        output(front, connection, Offset::Unchopped(0.0)).average()
    }

    #[test]
    fn chosen_connection_gives_equation_7() {
        // -4 (V_R - V_AGND) delta C / C_FB = -100 mV at +50 fF
        let plus = still(plan(50.0 * FF), Connection::Chosen);
        let minus = still(plan(-50.0 * FF), Connection::Chosen);
        let slope_mv_per_ff = -1e3 * (plus - minus) / 100.0;
        assert!((slope_mv_per_ff - 2.000).abs() < 0.0005, "{slope_mv_per_ff} mV/fF");
        assert!((plus + 0.100).abs() < 1e-6, "{plus} V");
        assert!((minus - 0.100).abs() < 1e-6, "{minus} V");
        assert!(still(plan(0.0), Connection::Chosen).abs() < 1e-9);
        let settled = output(plan(50.0 * FF), Connection::Chosen, Offset::Unchopped(0.0));
        assert!(settled.drift.abs() < 1e-9);
    }

    #[test]
    fn uncompensated_packet_costs_about_one_per_cent_of_gain() {
        // the plates differ by 2 delta C, so the common-mode step of every edge leaves a differential charge
        let without = still(
            FrontEnd {
                c_c: 0.0,
                ..plan(50.0 * FF)
            },
            Connection::Chosen,
        );
        println!("without C_c: V_o1 = {:.2} mV at +50 fF", 1e3 * without);
        assert!(without > -0.0995 && without < -0.0985, "{without}");
    }

    #[test]
    fn rejected_connection_loses_most_of_the_packet() {
        // the design review's closed form 1/(1 + 10.2/3.1) = 0.23 leaves out the reset C_FB halves
        let ratio = still(plan(50.0 * FF), Connection::Rejected) / still(plan(50.0 * FF), Connection::Chosen);
        println!("rejected over chosen: {ratio:.3}");
        assert!(ratio > 0.19 && ratio < 0.25, "{ratio}");
        let reversed = still(plan(-50.0 * FF), Connection::Rejected) / still(plan(-50.0 * FF), Connection::Chosen);
        assert!((reversed - ratio).abs() < 1e-6);
    }

    #[test]
    fn unchopped_offset_is_multiplied_and_chopped_offset_cancels() {
        // per period the plates take 2 x 2 C_p v_os and the halves C_FB v_os: (4 x 10.1 + 1) pF / 1 pF
        for volts in [1e-3, -1e-3] {
            let unchopped = output(plan(0.0), Connection::Chosen, Offset::Unchopped(volts));
            assert!(
                (unchopped.average() / volts - 41.4).abs() < 0.01,
                "{}",
                unchopped.average() / volts
            );
            let chopped = output(plan(0.0), Connection::Chosen, Offset::Chopped(volts));
            assert!(chopped.average().abs() < 1e-6 * volts.abs());
            assert!(chopped.phase_1 * volts > 0.0 && chopped.phase_2 * volts < 0.0);
            // the plates arrive carrying the other chopper state's charge, so V_o1 jumps until phi1d
            assert!(chopped.peak > 10.0 * volts.abs());
            println!(
                "chopped {:+.0} mV: V_o1 {:+.3} and {:+.3} mV at the sampling edges, peak {:.2} mV",
                1e3 * volts,
                1e3 * chopped.phase_1,
                1e3 * chopped.phase_2,
                1e3 * chopped.peak
            );
        }
    }

    #[test]
    fn wiring_mismatch_needs_the_compensation() {
        // the design review's ideal-switch transient: 3 uV with C_c = 100 fF, -8.4 mV without
        let mismatched = |c_c, wiring| FrontEnd {
            wiring,
            c_c,
            ..plan(0.0)
        };
        let low_second = [10.0 * PF, 10.0 * PF, 11.0 * PF];
        let high_first = [10.0 * PF, 11.0 * PF, 10.0 * PF];
        assert!(still(mismatched(100.0 * FF, low_second), Connection::Chosen).abs() < 1e-6);
        let bare = still(mismatched(0.0, low_second), Connection::Chosen);
        println!("10 pF and 11 pF of wiring without C_c: {:.2} mV", 1e3 * bare);
        assert!(bare < -8.0e-3 && bare > -9.0e-3, "{bare}");
        let reversed = still(mismatched(0.0, high_first), Connection::Chosen);
        assert!((reversed + bare).abs() < 1e-3 * bare.abs(), "{reversed}");
    }

    #[test]
    fn inputs_just_past_their_range_are_refused() {
        let run = |front: FrontEnd| settle(&front, Connection::Chosen, Offset::Unchopped(0.0), 2);
        assert!(run(plan(99.9 * FF)).is_ok());
        assert!(run(plan(100.0 * FF)).is_err());
        assert!(run(plan(-100.0 * FF)).is_err());
        assert!(
            run(FrontEnd {
                c_c: -1e-18,
                ..plan(0.0)
            })
            .is_err()
        );
        assert!(run(FrontEnd { c_fb: 0.0, ..plan(0.0) }).is_err());
        assert!(
            run(FrontEnd {
                c_f: f64::NAN,
                ..plan(0.0)
            })
            .is_err()
        );
        assert!(
            run(FrontEnd {
                wiring: [10.0 * PF, -PF, 10.0 * PF],
                ..plan(0.0)
            })
            .is_err()
        );
        assert!(
            run(FrontEnd {
                v_r: f64::INFINITY,
                ..plan(0.0)
            })
            .is_err()
        );
        assert!(settle(&plan(0.0), Connection::Chosen, Offset::Unchopped(0.0), 1).is_err());
    }

    #[test]
    fn shorted_references_are_refused() {
        let network = Network::new();
        let amplifier = Amplifier {
            inp: 0,
            inn: 0,
            outp: 0,
            outn: 0,
        };
        let state = State {
            closed: vec![(AGND, REFERENCE)],
            offset: 0.0,
        };
        assert!(step(&network, amplifier, &state, &[0.0, 1.05, 1.55]).is_err());
    }

    #[test]
    fn a_node_without_capacitance_is_refused() {
        let mut network = Network::new();
        let inp = network.node("inp");
        let inn = network.node("inn");
        let outp = network.node("outp");
        let outn = network.node("outn");
        let lonely = network.node("lonely");
        network.capacitor(inp, outp, PF);
        network.capacitor(inn, outn, PF);
        let amplifier = Amplifier { inp, inn, outp, outn };
        let state = State {
            closed: Vec::new(),
            offset: 0.0,
        };
        let voltages = vec![0.0, 1.05, 1.55, 1.05, 1.05, 1.05, 1.05, 1.05];
        let error = step(&network, amplifier, &state, &voltages).unwrap_err();
        assert!(error.to_string().contains("no capacitance"), "{error}");
        network.capacitor(lonely, GROUND, PF);
        assert!(step(&network, amplifier, &state, &voltages).is_ok());
    }
}
