// Room that the references leave the input pair and the switches at every corner.
//
// It is checked before the operating points are solved, because a V_AGND or V_R without room puts
// the tail or a switch body outside the gm/ID tables, where no operating point can be read.

use super::bias::Bias;
use super::checks::SATURATION_MARGIN_V;
use super::corners::{self, Corner, SWITCH_CORNER};
use super::opamp::FirstStage;
use super::switches::{self, Node};
use crate::gmid::{Mos, Tables};
use crate::spec::Spec;
use anyhow::Result;

/// Substitutions of the tail's V_DS into its own V_DSAT
const TAIL_STEPS: usize = 4;

/// Pair V_DS for the V_GS lookup; V_GS hardly moves with it in saturation
const PAIR_VDS_V: f64 = 1.0;

/// Nothing but charge holds the summing nodes' common mode, and the switches' injection settles it below
/// V_AGND: 6.7 to 9.7 mV on this sizing and up to 17.2 mV on the first front end at 1.05 V
/// (scripts/summing_node_cm.sh), so the pair's gates are taken this far below V_AGND
pub const SUMMING_NODE_DROP_V: f64 = 0.020;

/// Every shortfall at every corner and crossing, one line each
pub fn check(spec: &Spec, first: &FirstStage, bias: &Bias, tables: &Tables) -> Result<Vec<String>> {
    let mut found = Vec::new();
    for (_, corner) in corners::all() {
        found.extend(pair_room(spec, first, bias, tables, &corner)?);
    }
    for node in [Node::Agnd, Node::Reference, Node::Output] {
        found.extend(switch_bodies(spec, tables, node)?);
    }
    Ok(found)
}

/// The pair's V_GS above a tail held just in saturation, which V_AGND must clear
fn pair_room(spec: &Spec, first: &FirstStage, bias: &Bias, tables: &Tables, corner: &Corner) -> Result<Option<String>> {
    let table = tables.get(corner.process, corner.temp_c)?;
    let point = bias.solve(table, tables.passives(), corner)?;
    let mut v_tail = 2.0 * SATURATION_MARGIN_V;
    for _ in 0..TAIL_STEPS {
        v_tail = first.tail.at(table, point.v_bn, v_tail, 0.0)?.point.vdsat + SATURATION_MARGIN_V;
    }
    let tail = first.tail.at(table, point.v_bn, v_tail, 0.0)?;
    let pair = first.pair.carrying(table, tail.id() / 2.0, PAIR_VDS_V, v_tail)?;
    let needed = pair.point.vgs + v_tail + SUMMING_NODE_DROP_V;
    let v_agnd = spec.references.v_agnd;
    if v_agnd >= needed {
        return Ok(None);
    }
    Ok(Some(format!(
        "{}: M1 (input pair) over M0 (tail) needs V_AGND of at least {:.3} V (V_GS = {:.0} mV over the tail's \
         V_DSAT + margin of {:.0} mV, with the summing nodes settled {:.0} mV below V_AGND), so references.v_agnd = \
         {} V is {:.0} mV short of headroom",
        corner.name,
        needed,
        pair.point.vgs * 1e3,
        v_tail * 1e3,
        SUMMING_NODE_DROP_V * 1e3,
        spec.references.v_agnd,
        (needed - v_agnd) * 1e3
    )))
}

/// Level of a node that the specification sets
pub fn level(spec: &Spec, node: Node) -> Option<f64> {
    let references = &spec.references;
    match node {
        Node::Agnd => Some(references.v_agnd),
        Node::Reference => Some(references.v_r),
        Node::Output => Some(references.v_agnd - output_swing(spec)),
        Node::Fold | Node::SinkDrain | Node::BiasP => None,
    }
}

/// Output swing of each side at full scale, from equation (7)
pub fn output_swing(spec: &Spec) -> f64 {
    (spec.references.v_r - spec.references.v_agnd) * spec.sensor.full_scale_ff * 1e-15
        / (spec.integrator.c_fb_pf * 1e-12)
}

/// The body bias of the kind chosen at ss, -40 C and 1.62 V, against the tables at every corner
fn switch_bodies(spec: &Spec, tables: &Tables, node: Node) -> Result<Vec<String>> {
    let Some(level) = level(spec, node) else {
        return Ok(Vec::new());
    };
    let what = node.describe();
    let key = node.key().unwrap_or("no key");
    let names = roles_at(node);
    let table = tables.get(SWITCH_CORNER.process, SWITCH_CORNER.temp_c)?;
    let mos = match switches::better_kind(table, switches::DRAFT_WIDTH_UM, SWITCH_CORNER.vdd, level) {
        Ok((mos, _)) => mos,
        Err(error) => {
            return Ok(vec![format!(
                "{}: the switches at {what} ({names}): {error:#}; {key} sets {level:.3} V there",
                SWITCH_CORNER.name
            )]);
        }
    };
    let mut found = Vec::new();
    for (_, corner) in corners::all() {
        let Some(past) = body_past_tables(mos, level, corner.vdd) else {
            continue;
        };
        found.push(format!(
            "{}: the {} switches at {what} ({names}) pass {level:.3} V with vdd at {:.2} V, so {} = {:.3} V lies \
             {:.0} mV past the tables' edge at {} V; {key} must set that node {:.0} mV {}",
            corner.name,
            mos.name(),
            corner.vdd,
            past.label,
            past.body,
            past.volts * 1e3,
            past.edge,
            past.volts * 1e3,
            past.toward
        ));
    }
    Ok(found)
}

/// A switch body bias beyond the tables, and which way the node must move to bring it back
#[derive(Debug, PartialEq)]
pub struct BodyPast {
    pub label: &'static str,
    pub body: f64,
    pub edge: f64,
    pub volts: f64,
    pub toward: &'static str,
}

/// The body sits at vdd for a pfet and at vss for an nfet; a pfet node above vdd forward-biases
/// its junctions, which the tables leave out as a V_BS below 0 V
pub fn body_past_tables(mos: Mos, level: f64, vdd: f64) -> Option<BodyPast> {
    let (label, body) = match mos {
        Mos::N => ("V_SB", level),
        Mos::P => ("V_BS", vdd - level),
    };
    let (edge, volts, body_high) = if body > switches::TABLE_VSB_V + 1e-9 {
        (switches::TABLE_VSB_V, body - switches::TABLE_VSB_V, true)
    } else if body < -1e-9 {
        (0.0, -body, false)
    } else {
        return None;
    };
    let toward = match (mos, body_high) {
        (Mos::P, true) | (Mos::N, false) => "higher",
        (Mos::P, false) | (Mos::N, true) => "lower",
    };
    Some(BodyPast {
        label,
        body,
        edge,
        volts,
        toward,
    })
}

fn roles_at(node: Node) -> String {
    let names: Vec<&str> = switches::ROLES
        .iter()
        .filter(|role| role.node == node)
        .map(|role| role.name)
        .collect();
    names.join(", ")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_body_just_past_either_edge_is_found_for_either_kind() {
        let top = switches::TABLE_VSB_V;
        assert_eq!(body_past_tables(Mos::P, 0.8, 1.98), None);
        let low_node = body_past_tables(Mos::P, 0.77, 1.98).unwrap();
        assert_eq!(
            (low_node.label, low_node.edge, low_node.toward),
            ("V_BS", top, "higher")
        );
        assert!((low_node.volts - 0.01).abs() < 1e-9);
        let above_vdd = body_past_tables(Mos::P, 1.63, 1.62).unwrap();
        assert_eq!((above_vdd.edge, above_vdd.toward), (0.0, "lower"));
        assert!((above_vdd.volts - 0.01).abs() < 1e-9);
        assert_eq!(body_past_tables(Mos::P, 1.62, 1.62), None);

        assert_eq!(body_past_tables(Mos::N, top, 1.8), None);
        let high_node = body_past_tables(Mos::N, top + 0.01, 1.8).unwrap();
        assert_eq!((high_node.label, high_node.toward), ("V_SB", "lower"));
        let below_vss = body_past_tables(Mos::N, -0.01, 1.8).unwrap();
        assert_eq!((below_vss.edge, below_vss.toward), (0.0, "higher"));
        assert_eq!(body_past_tables(Mos::N, 0.0, 1.8), None);
    }
}
