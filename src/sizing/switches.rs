// Every switch of the front end, sized from its on-resistance at its own node voltage.

use super::checks;
use crate::gmid::{Finger, Mos, Table};
use anyhow::{Result, bail};

pub const SWITCH_LENGTH_UM: f64 = 0.15;

/// Width of a switch whose kind is chosen before it is sized; the first pass of the sizing draws
/// every switch at it
pub const DRAFT_WIDTH_UM: f64 = 4.0;

/// One finger of a switch of a width, which is drawn as a single finger
pub fn finger(width_um: f64) -> Finger {
    Finger {
        width_um,
        length_um: SWITCH_LENGTH_UM,
    }
}

/// Widest switch; beyond it the charge that it injects and the clock load that it adds outgrow
/// what the node gains, and a switch at a node voltage that suits neither kind is caught here
pub const MAX_WIDTH_UM: f64 = 100.0;

/// The node voltage that a switch passes
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Node {
    Agnd,
    Reference,
    Output,
    Fold,
    SinkDrain,
    BiasP,
}

impl Node {
    /// Key of the specification that sets the node's level
    pub fn key(self) -> Option<&'static str> {
        match self {
            Node::Agnd | Node::Output => Some("references.v_agnd"),
            Node::Reference => Some("references.v_r"),
            Node::Fold | Node::SinkDrain | Node::BiasP => None,
        }
    }

    pub fn describe(self) -> &'static str {
        match self {
            Node::Agnd => "V_AGND",
            Node::Reference => "V_R",
            Node::Output => "the lowest output (V_AGND less the full-scale swing)",
            Node::Fold => "the fold nodes",
            Node::SinkDrain => "the sink drains",
            Node::BiasP => "the loads' bias line",
        }
    }
}

/// Which loop states a switch inside the loop conducts in
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Loop {
    Plates,
    Feedback,
    Every,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Duty {
    /// Inside the op-amp loop: its pole with the capacitance it sees must clear the crossover
    InLoop(Loop),
    /// Outside the loop: settles its load to 0.1 % in 40 % of a phase
    Settles,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Role {
    pub name: &'static str,
    pub count: usize,
    pub node: Node,
    pub duty: Duty,
    pub series: f64, // switches in series in the path (C_FB halves have two)
    pub reason: &'static str,
}

pub const ROLES: [Role; 13] = [
    Role {
        name: "input chopper",
        count: 4,
        node: Node::Agnd,
        duty: Duty::InLoop(Loop::Every),
        series: 1.0,
        reason: "in series with the op-amp gates, so its resistance adds thermal noise and a pole with the gate capacitance",
    },
    Role {
        name: "upper demodulating chopper",
        count: 4,
        node: Node::Fold,
        duty: Duty::InLoop(Loop::Every),
        series: 1.0,
        reason: "at the pfet cascode sources, so that the folding sources and the pair lie ahead of a chopper",
    },
    Role {
        name: "lower demodulating chopper",
        count: 4,
        node: Node::SinkDrain,
        duty: Duty::InLoop(Loop::Every),
        series: 1.0,
        reason: "at the nfet cascode sources, so that the sinks lie ahead of a chopper",
    },
    Role {
        name: "plate steering",
        count: 4,
        node: Node::Agnd,
        duty: Duty::InLoop(Loop::Plates),
        series: 1.0,
        reason: "joins a 10 pF plate node to a summing node, which lifts the feedback factor above its pole",
    },
    Role {
        name: "C_FB connection",
        count: 8,
        node: Node::Output,
        duty: Duty::InLoop(Loop::Feedback),
        series: 2.0,
        reason: "two in series with each C_FB half while it feeds back",
    },
    Role {
        name: "C_FB reset",
        count: 8,
        node: Node::Agnd,
        duty: Duty::Settles,
        series: 1.0,
        reason: "clears the idle C_FB half to V_AGND on both plates",
    },
    Role {
        name: "excitation to V_R",
        count: 1,
        node: Node::Reference,
        duty: Duty::Settles,
        series: 1.0,
        reason: "drives the proof mass with its 10 pF of wiring",
    },
    Role {
        name: "excitation to V_AGND",
        count: 1,
        node: Node::Agnd,
        duty: Duty::Settles,
        series: 1.0,
        reason: "drives the proof mass with its 10 pF of wiring",
    },
    Role {
        name: "C_c drive",
        count: 4,
        node: Node::Agnd,
        duty: Duty::Settles,
        series: 1.0,
        reason: "drives the compensation capacitors in antiphase to the mass; sized at V_AGND, the weaker of its two levels",
    },
    Role {
        name: "CMFB refresh at V_AGND and the outputs",
        count: 4,
        node: Node::Output,
        duty: Duty::Settles,
        series: 1.0,
        reason: "charges the switched CMFB capacitors between the outputs and V_AGND",
    },
    Role {
        name: "CMFB refresh at the bias line",
        count: 4,
        node: Node::BiasP,
        duty: Duty::Settles,
        series: 1.0,
        reason: "charges the switched CMFB capacitors between the control node and the loads' bias line, a low node that only an nfet passes",
    },
    Role {
        name: "reset of the summing nodes and outputs",
        count: 4,
        node: Node::Agnd,
        duty: Duty::Settles,
        series: 1.0,
        reason: "holds the summing nodes and outputs at V_AGND while rst is high",
    },
    Role {
        name: "reset of the plates and C_f",
        count: 4,
        node: Node::Agnd,
        duty: Duty::Settles,
        series: 1.0,
        reason: "holds the plates at V_AGND and shorts C_f while rst is high",
    },
];

#[derive(Clone, Debug, PartialEq)]
pub struct Switch {
    pub role: Role,
    pub mos: Mos,
    pub width_um: f64,
    pub length_um: f64,
}

/// Voltages that the switches pass at one corner
#[derive(Clone, Copy, Debug)]
pub struct Levels {
    pub vdd: f64,
    pub agnd: f64,
    pub reference: f64,
    pub output_low: f64, // lowest output level, the worst for a pfet
    pub fold: f64,
    pub sink_drain: f64,
    pub bias_p: f64,
}

impl Levels {
    pub fn of(&self, node: Node) -> f64 {
        match node {
            Node::Agnd => self.agnd,
            Node::Reference => self.reference,
            Node::Output => self.output_low,
            Node::Fold => self.fold,
            Node::SinkDrain => self.sink_drain,
            Node::BiasP => self.bias_p,
        }
    }
}

/// On-conductance per um of a switch of either kind and a width at a node, gate at the far rail
/// and body at its own rail (vdd for a pfet, vss for an nfet)
pub fn conductance_per_um(table: &Table, mos: Mos, width_um: f64, vdd: f64, node_v: f64) -> Result<f64> {
    let (vgs, vsb) = match mos {
        Mos::N => (vdd - node_v, node_v),
        Mos::P => (node_v, vdd - node_v),
    };
    if vgs <= 0.0 {
        return Ok(0.0);
    }
    let point = table.at_bias(mos, finger(width_um), vgs.min(1.95), 0.0, vsb.max(0.0))?;
    Ok(point.gds)
}

/// Highest body bias in the tables
pub const TABLE_VSB_V: f64 = 1.2;

/// The kind that conducts better at the node at a width: a pfet above mid-rail, an nfet below. A
/// kind whose body bias lies beyond the tables is read with the body bias at the tables' edge,
/// which overstates its conductance, so it can lose the choice but is refused if it wins.
pub fn better_kind(table: &Table, width_um: f64, vdd: f64, node_v: f64) -> Result<(Mos, f64)> {
    let read = |mos: Mos| -> Result<(f64, bool)> {
        let (vgs, vsb) = match mos {
            Mos::N => (vdd - node_v, node_v),
            Mos::P => (node_v, vdd - node_v),
        };
        if vgs <= 0.0 {
            return Ok((0.0, false));
        }
        let point = table.at_bias(mos, finger(width_um), vgs.min(1.95), 0.0, vsb.clamp(0.0, TABLE_VSB_V))?;
        Ok((point.gds, vsb > TABLE_VSB_V))
    };
    let (n, n_edge) = read(Mos::N)?;
    let (p, p_edge) = read(Mos::P)?;
    let (mos, g, edge) = if p >= n {
        (Mos::P, p, p_edge)
    } else {
        (Mos::N, n, n_edge)
    };
    if edge {
        bail!("a switch at {node_v:.3} V with vdd at {vdd:.2} V has its body bias beyond the tables");
    }
    Ok((mos, g))
}

impl Switch {
    pub fn resistance(&self, table: &Table, vdd: f64, levels: &Levels) -> Result<f64> {
        let per_um = conductance_per_um(table, self.mos, self.width_um, vdd, levels.of(self.role.node))?;
        Ok(1.0 / (per_um * self.width_um))
    }

    /// Gate capacitance that the clock drivers charge, per switch
    pub fn gate_cap(&self, table: &Table, vdd: f64) -> Result<f64> {
        let finger = Finger {
            width_um: self.width_um,
            length_um: self.length_um,
        };
        let point = table.at_bias(self.mos, finger, vdd.min(1.95), 0.0, 0.0)?;
        Ok(point.cgg * self.width_um)
    }

    pub fn junction(&self) -> f64 {
        super::device::JUNCTION_F_PER_UM * self.width_um
    }
}

/// Largest on-resistance that settles a load in time
pub fn settling_limit(load_f: f64, phase_s: f64) -> f64 {
    checks::SETTLING_FRACTION * phase_s / (checks::settling_time_constants() * load_f)
}

/// Largest on-resistance that keeps a pole with the capacitance at the ratio above the crossover
pub fn pole_limit(cap_f: f64, crossover_hz: f64, series: f64) -> f64 {
    1.0 / (2.0 * std::f64::consts::PI * checks::SWITCH_POLE_RATIO * crossover_hz * cap_f * series)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn limits_meet_their_checks_exactly() {
        let phase = 7.8125e-6;
        let load = 10.2e-12;
        let r = settling_limit(load, phase);
        assert!(checks::settling("c", "s", r * load, phase).is_ok());
        assert!(checks::settling("c", "s", r * load * 1.001, phase).is_err());

        let (cap, crossover) = (10.1e-12, 0.5e6);
        let r = pole_limit(cap, crossover, 1.0);
        let pole = 1.0 / (2.0 * std::f64::consts::PI * r * cap);
        assert!(checks::switch_pole("c", "s", pole * 1.000_001, crossover).is_ok());
        assert!(checks::switch_pole("c", "s", pole * 0.99, crossover).is_err());
        assert!((pole_limit(cap, crossover, 2.0) - r / 2.0).abs() < 1e-9 * r);
    }
}
