// The constant-gm bias: core, cascode-bias diodes and a start-up branch that releases.

use super::choices::{self, BIAS_N, BIAS_P, CORE_RATIO};
use super::corners::Corner;
use super::device::{Biased, Choice, Device, Resistor};
use crate::gmid::{Mos, Passives, Table, Tables};
use anyhow::{Context, Result, bail};

/// Highest voltage in the tables; a bias at the top of the ff supply is read there
pub const TABLE_TOP_V: f64 = 1.95;

/// Largest resistor drop searched; the core needs about n kT/q ln(4), some 50 to 100 mV
pub const MAX_CORE_DROP_V: f64 = 0.4;

/// The core current is searched within this factor of its design value either way
pub const CORE_CURRENT_SPAN: f64 = 5.0;

/// Static current that the start-up branch may draw once the core runs
pub const STARTUP_LEAK_LIMIT_A: f64 = 0.1e-6;
/// The detector must sink this many times the pull-up's current, so that the start-up node stays low
pub const DETECTOR_MARGIN: f64 = 10.0;
/// The kick device may leak this part of the core current once released
pub const KICK_LEAK_SHARE: f64 = 0.01;

const PULLUP: Choice = Choice {
    mos: Mos::P,
    gm_id: 2.0,
    length_um: 4.0,
    reason: "with the detector an inverter from the core's gate line: a stack of long, narrow pfets that \
             pulls the start-up node high while the core is off and leaks less than 0.1 uA once it runs",
};
const DETECTOR: Choice = Choice {
    mos: Mos::N,
    gm_id: 10.0,
    length_um: 0.5,
    reason: "takes the core's gate line and pulls the start-up node low once the core carries current",
};
const KICK: Choice = Choice {
    mos: Mos::N,
    gm_id: 10.0,
    length_um: 0.5,
    reason: "pulls the pfet gate line low while the start-up node is high, which starts the core",
};

#[derive(Clone, Debug, PartialEq)]
pub struct Startup {
    pub pullup: Device,
    pub stack: usize,
    pub detector: Device,
    pub kick: Device,
}

/// A cascode bias: a diode at the cascode's own density on a res_high_po. The drop is the core
/// current times a resistor of the core's kind, so it rises with temperature as the current
/// sources' V_DSAT does.
#[derive(Clone, Debug, PartialEq)]
pub struct CascodeBias {
    pub feed: Device,
    pub diode: Device,
    pub resistor: Resistor,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    pub current_a: f64, // per core branch at the design corner
    pub core_n: Device,
    pub core_n_wide: Device,
    pub core_p: Device,
    pub resistor: Resistor,
    pub cascode_n: CascodeBias,
    pub cascode_p: CascodeBias,
    pub startup: Startup,
}

/// Targets of the cascode biases at the design corner: the drain voltage each current source keeps
#[derive(Clone, Copy, Debug)]
pub struct CascodeTargets {
    pub sink_drain_v: f64,  // V_DS of the split sinks
    pub source_drop_v: f64, // V_SD of the folding sources
}

/// The bias at one corner
#[derive(Clone, Debug)]
pub struct BiasPoint {
    pub current_a: f64,
    pub resistor_ohms: f64,
    pub v_bn: f64,
    pub v_bp: f64,
    pub v_cn: f64,
    pub v_cp: f64,
    pub cascode_n_a: f64,
    pub cascode_p_a: f64,
    pub startup_a: f64,
    pub startup_node_v: f64,
    pub devices: Vec<(&'static str, Biased, f64)>, // device, bias, V_DS that must keep saturation
}

pub fn top(v: f64) -> f64 {
    v.min(TABLE_TOP_V)
}

/// Solves f(x) = 0 for x in [low, high] by bisection, with f(low) and f(high) of opposite sign
pub fn bisect(mut low: f64, mut high: f64, steps: usize, f: impl Fn(f64) -> Result<f64>) -> Result<f64> {
    let mut f_low = f(low)?;
    let f_high = f(high)?;
    if f_low * f_high > 0.0 {
        bail!("no sign change between {low:.4e} and {high:.4e}");
    }
    for _ in 0..steps {
        let middle = 0.5 * (low + high);
        let f_middle = f(middle)?;
        if f_middle * f_low > 0.0 {
            low = middle;
            f_low = f_middle;
        } else {
            high = middle;
        }
    }
    Ok(0.5 * (low + high))
}

impl Bias {
    /// Sizes the bias at the design corner. `v_cn` and `v_cp` are the cascode gate voltages that
    /// the op-amp wants there.
    pub fn size(
        table: &Table,
        passives: &Passives,
        design: &Corner,
        cascodes: (&Device, &Device),
        targets: CascodeTargets,
    ) -> Result<Bias> {
        let current = choices::BIAS_CURRENT_A;
        let core_n = Device::sized("MB1", "bias core, gm-setting diode", BIAS_N, table, current, 0.7, 0.0)?;
        let core_n_wide = Device::with_width(
            "MB2",
            "bias core, degenerated device",
            Choice {
                reason: "four times the gm-setting device, so that the resistor sets the core's gm",
                ..BIAS_N
            },
            current,
            core_n.width_um() * CORE_RATIO,
        )?
        .on_fingers_of(&core_n);
        let core_p = Device::sized("MB3", "bias core, pfet mirror", BIAS_P, table, current, 0.7, 0.0)?;
        let core_n_for_startup = core_n.clone();

        // The resistor drop that balances the two nfets at the core current
        let v_bn = core_n.diode(table, current, 0.0)?.point.vgs;
        let vsg_p = core_p.diode(table, current, 0.0)?.point.vgs;
        let drop = bisect(0.0, MAX_CORE_DROP_V, 60, |drop| {
            let vds = top(design.vdd - vsg_p - drop).max(0.0);
            let wide = core_n_wide.carrying(table, current, vds, drop)?;
            Ok(v_bn - wide.point.vgs - drop)
        })
        .context("sizing the bias resistor")?;
        let resistor = Resistor::sized(
            passives,
            design,
            ("RB", "bias core resistor"),
            choices::BIAS_RESISTOR_WIDTH_UM,
            drop / current,
            "res_high_po sets the core's gm, so the op-amp's gm tracks 1/R over the corners",
        )?;

        // Cascode biases, fed from the core at its own current
        let (nmos_cascode, pmos_cascode) = cascodes;
        let cascode_n = CascodeBias::size(
            passives,
            design,
            Device::mirrored("MCNF", "feed of the nfet cascode bias", &core_p, current, BIAS_P.reason)?,
            nmos_cascode,
            current,
            targets.sink_drain_v,
            ["MCN", "RCN"],
        )?;
        let cascode_p = CascodeBias::size(
            passives,
            design,
            Device::mirrored("MCPF", "feed of the pfet cascode bias", &core_n, current, BIAS_N.reason)?,
            pmos_cascode,
            current,
            targets.source_drop_v,
            ["MCP", "RCP"],
        )?;

        let bias = Bias {
            current_a: current,
            core_n,
            core_n_wide,
            core_p,
            resistor,
            cascode_n,
            cascode_p,
            startup: Startup::draft(&core_n_for_startup)?,
        };
        Ok(bias)
    }

    pub fn devices(&self) -> Vec<&Device> {
        vec![
            &self.core_n,
            &self.core_n_wide,
            &self.core_p,
            &self.cascode_n.feed,
            &self.cascode_n.diode,
            &self.cascode_p.feed,
            &self.cascode_p.diode,
            &self.startup.pullup,
            &self.startup.detector,
            &self.startup.kick,
        ]
    }

    /// Core current, V_BN, V_BP and resistance at one corner
    pub fn solve_core(&self, table: &Table, passives: &Passives, corner: &Corner) -> Result<(f64, f64, f64, f64)> {
        let ohms = passives.res_high_po(
            corner.passives,
            corner.temp_c,
            self.resistor.width_um,
            self.resistor.length_um,
        )?;
        let vdd = corner.vdd;
        let balance = |current: f64| -> Result<f64> {
            let v_bn = self.core_n.diode(table, current, 0.0)?.point.vgs;
            let vsg_p = self.core_p.diode(table, current, 0.0)?.point.vgs;
            let drop = current * ohms;
            let vds = top(vdd - vsg_p - drop);
            if drop > MAX_CORE_DROP_V || vds < 0.0 {
                return Ok(-1.0);
            }
            let wide = self.core_n_wide.carrying(table, current, vds, drop)?;
            Ok(v_bn - wide.point.vgs - drop)
        };
        let range = (self.current_a / CORE_CURRENT_SPAN, self.current_a * CORE_CURRENT_SPAN);
        let log_current = bisect(range.0.ln(), range.1.ln(), 60, |x| balance(x.exp()))
            .with_context(|| format!("{}: the bias core finds no operating point", corner.name))?;
        let current = log_current.exp();
        let v_bn = self.core_n.diode(table, current, 0.0)?.point.vgs;
        let v_bp = vdd - self.core_p.diode(table, current, 0.0)?.point.vgs;
        Ok((current, v_bn, v_bp, ohms))
    }

    /// The core's operating point and the voltages it hands out, at one corner
    pub fn solve(&self, table: &Table, passives: &Passives, corner: &Corner) -> Result<BiasPoint> {
        let vdd = corner.vdd;
        let (current, _, _, ohms) = self.solve_core(table, passives, corner)?;
        let diode_n = self.core_n.diode(table, current, 0.0)?;
        let diode_p = self.core_p.diode(table, current, 0.0)?;
        let v_bn = diode_n.point.vgs;
        let v_bp = vdd - diode_p.point.vgs;
        let drop = current * ohms;
        let wide_vds = vdd - diode_p.point.vgs - drop;
        let wide = self
            .core_n_wide
            .carrying(table, current, top(wide_vds.max(0.0)), drop)?;
        let mirror_p_vds = vdd - v_bn;
        let mirror_p = self.core_p.at(table, diode_p.point.vgs, top(mirror_p_vds), 0.0)?;

        // Cascode-bias branches, each fed by a mirror of the core
        let feed_n = self.cascode_n.feed.at(table, diode_p.point.vgs, top(vdd - 1.0), 0.0)?;
        let (v_cn, _) = self.cascode_n.solve(table, passives, corner, feed_n.id())?;
        let feed_n = self
            .cascode_n
            .feed
            .at(table, diode_p.point.vgs, top((vdd - v_cn).max(0.0)), 0.0)?;
        let cascode_n_a = feed_n.id();
        let (v_cn, _) = self.cascode_n.solve(table, passives, corner, cascode_n_a)?;
        let feed_p = self.cascode_p_feed_at(table, v_bn, 0.5)?;
        let (vsg_p, _) = self.cascode_p.solve(table, passives, corner, feed_p.id())?;
        let feed_p = self.cascode_p_feed_at(table, v_bn, (vdd - vsg_p).max(0.0))?;
        let cascode_p_a = feed_p.id();
        let (vsg_p, _) = self.cascode_p.solve(table, passives, corner, cascode_p_a)?;
        let v_cp = vdd - vsg_p;

        let (startup_a, startup_node_v) = self.startup.leak(table, vdd, v_bn)?;

        Ok(BiasPoint {
            current_a: current,
            resistor_ohms: ohms,
            v_bn,
            v_bp,
            v_cn,
            v_cp,
            cascode_n_a,
            cascode_p_a,
            startup_a,
            startup_node_v,
            devices: vec![
                ("MB2", wide, wide_vds),
                ("MB3", mirror_p, mirror_p_vds),
                ("MCNF", feed_n, vdd - v_cn),
                ("MCPF", feed_p, v_cp),
            ],
        })
    }
}

impl Bias {
    fn cascode_p_feed_at(&self, table: &Table, v_bn: f64, vds: f64) -> Result<Biased> {
        self.cascode_p.feed.at(table, v_bn, top(vds), 0.0)
    }
}

impl CascodeBias {
    /// Sizes the diode at the cascode's density and the resistor for the wanted drop
    fn size(
        passives: &Passives,
        design: &Corner,
        feed: Device,
        cascode: &Device,
        current: f64,
        drop: f64,
        names: [&'static str; 2],
    ) -> Result<CascodeBias> {
        let (role_diode, role_resistor) = match cascode.mos {
            Mos::N => ("nfet cascode bias diode", "nfet cascode bias resistor"),
            Mos::P => ("pfet cascode bias diode", "pfet cascode bias resistor"),
        };
        let diode = Device::mirrored(
            names[0],
            role_diode,
            cascode,
            current,
            "the cascode's own density, so its gate-source voltage tracks the cascode's",
        )?;
        let resistor = Resistor::sized(
            passives,
            design,
            (names[1], role_resistor),
            choices::CASCODE_RESISTOR_WIDTH_UM,
            drop / current,
            "sets the drain voltage of the current sources below the cascodes",
        )?;
        Ok(CascodeBias { feed, diode, resistor })
    }

    /// Gate-source voltage of the whole branch (V_CN, or vdd - V_CP) and the resistor's drop
    pub fn solve(&self, table: &Table, passives: &Passives, corner: &Corner, current: f64) -> Result<(f64, f64)> {
        let ohms = passives.res_high_po(
            corner.passives,
            corner.temp_c,
            self.resistor.width_um,
            self.resistor.length_um,
        )?;
        let drop = current * ohms;
        let gate = self.diode.diode(table, current, drop)?.point.vgs + drop;
        if gate > corner.vdd {
            bail!(
                "{}: {} needs {gate:.3} V, above the {} V supply",
                corner.name,
                self.diode.name,
                corner.vdd
            );
        }
        Ok((gate, drop))
    }
}

impl Startup {
    /// One pull-up device; the stack is set by `size` once the core is known at every corner
    fn draft(core_n: &Device) -> Result<Startup> {
        let pullup = Device::with_width("MSU", "start-up pull-up", PULLUP, 0.0, super::device::MIN_WIDTH_UM)?;
        let detector = Device::with_width("MSD", "start-up detector", DETECTOR, 0.0, 2.0 * core_n.width_um())?;
        let kick = Device::with_width("MSK", "start-up kick", KICK, core_n.current_a, 1.0)?;
        Ok(Startup {
            pullup,
            stack: 1,
            detector,
            kick,
        })
    }

    /// Stacks pull-ups until the leak at the worst corner and crossing is half the limit
    pub fn size(bias: &Bias, tables: &Tables) -> Result<Startup> {
        let mut strongest: f64 = 0.0;
        for (_, corner) in super::corners::all() {
            let table = tables.get(corner.process, corner.temp_c)?;
            let point = bias.solve_core(table, tables.passives(), &corner)?;
            let one = bias
                .startup
                .pullup
                .at(table, top(corner.vdd - point.1), top(corner.vdd), 0.0)?
                .id();
            strongest = strongest.max(one);
        }
        let stack = ((strongest / (0.5 * STARTUP_LEAK_LIMIT_A)).ceil() as usize).max(1);
        let mut startup = bias.startup.clone();
        startup.stack = stack;
        startup.pullup.current_a = strongest / stack as f64;
        Ok(startup)
    }

    /// Static current of the pull-up once the core runs, and the start-up node's voltage then
    pub fn leak(&self, table: &Table, vdd: f64, v_bn: f64) -> Result<(f64, f64)> {
        let pull = self.pullup.at(table, top(vdd - v_bn), top(vdd), 0.0)?.id() / self.stack as f64;
        let node = bisect(0.0, 0.5, 50, |vds| {
            Ok(self.detector.at(table, v_bn, vds, 0.0)?.id() - pull)
        })
        .context("the start-up detector cannot sink the pull-up's current")?;
        Ok((pull, node))
    }

    /// Refuses a start-up branch that does not release, leaks, or cannot start the core
    pub fn check(&self, table: &Table, corner: &Corner, point: &BiasPoint) -> Result<()> {
        let name = corner.name;
        if point.startup_a > STARTUP_LEAK_LIMIT_A {
            bail!(
                "{name}: the start-up pull-up draws {:.3} uA, above {:.3} uA",
                point.startup_a * 1e6,
                STARTUP_LEAK_LIMIT_A * 1e6
            );
        }
        let sink = self.detector.at(table, point.v_bn, 0.1, 0.0)?.id();
        if sink < DETECTOR_MARGIN * point.startup_a {
            bail!(
                "{name}: the start-up detector sinks {:.3} uA at 0.1 V, less than {DETECTOR_MARGIN} times the pull-up's {:.3} uA",
                sink * 1e6,
                point.startup_a * 1e6
            );
        }
        let leak = self.kick.at(table, point.startup_node_v, top(point.v_bp), 0.0)?.id();
        if leak > KICK_LEAK_SHARE * point.current_a {
            bail!(
                "{name}: the start-up kick still passes {:.4} uA after release, above {:.0} % of the core current",
                leak * 1e6,
                KICK_LEAK_SHARE * 100.0
            );
        }
        // With the core off the gate lines sit at the rails and the stack pulls the node to vdd
        let pull = self.kick.at(table, top(corner.vdd), top(corner.vdd) / 2.0, 0.0)?.id();
        if pull < point.current_a {
            bail!(
                "{name}: the start-up kick passes only {:.3} uA with the core off, less than the core current",
                pull * 1e6
            );
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bisection_finds_a_root_and_refuses_without_a_sign_change() {
        let root = bisect(0.0, 2.0, 60, |x| Ok(x * x - 2.0)).unwrap();
        assert!((root - 2f64.sqrt()).abs() < 1e-9);
        let falling = bisect(0.0, 2.0, 60, |x| Ok(2.0 - x * x)).unwrap();
        assert!((falling - 2f64.sqrt()).abs() < 1e-9);
        assert!(bisect(0.0, 1.0, 60, |x| Ok(x + 1.0)).is_err());
    }
}
