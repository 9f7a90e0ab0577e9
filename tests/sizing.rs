use brusize::gmid::Tables;
use brusize::sizing::corners::Kind;
use brusize::sizing::{self, Sized, checks};
use brusize::spec;
use std::path::Path;
use std::sync::OnceLock;

// These tests size from the full tables of build/gmid, which `make tables` writes (the Makefile
// runs it before `cargo test`). Without them every test here fails.
fn tables() -> &'static Tables {
    static TABLES: OnceLock<Tables> = OnceLock::new();
    TABLES.get_or_init(|| {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/gmid");
        Tables::load(&dir).unwrap_or_else(|e| panic!("no gm/ID tables in {} ({e:#}); run make tables", dir.display()))
    })
}

fn spec_text() -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("specs/frontend.toml")).unwrap()
}

fn size(text: &str) -> anyhow::Result<Sized> {
    let spec = spec::parse(Path::new("frontend.toml"), text, None)?;
    sizing::size(&spec, tables())
}

fn plan() -> &'static Sized {
    static SIZED: OnceLock<Sized> = OnceLock::new();
    SIZED.get_or_init(|| size(&spec_text()).unwrap())
}

fn design_corner() -> &'static sizing::CornerResult {
    plan().corners.iter().find(|r| r.kind == Kind::Design).unwrap()
}

#[test]
fn the_plan_is_accepted_at_every_corner_and_crossing() {
    let sized = plan();
    assert!(sized.refusals.is_empty(), "{}", sized.refusals.join("\n"));
    assert_eq!(sized.corners.len(), 13);
    for result in &sized.corners {
        for (device, vds, vdsat) in &result.operating.stack {
            assert!(
                vds - vdsat >= checks::SATURATION_MARGIN_V,
                "{}: {device}",
                result.operating.corner.name
            );
        }
    }
}

// Finding 7 of the design review: at V_AGND = 0.9 V every switch in the loop is nearly off at
// ss and -40 C, and the pair leaves the tail too little room
#[test]
fn the_rejected_voltage_plan_is_refused_at_ss_cold() {
    let text = spec_text().replace("v_agnd = 1.10", "v_agnd = 0.9");
    assert!(text.contains("v_agnd = 0.9"));
    let refused = match size(&text) {
        Ok(sized) => sized.refusals.join("\n"),
        Err(error) => format!("{error:#}"),
    };
    // the switches at V_AGND at ss and -40 C are what design review finding 7 names (at 1.62 V, or at
    // the 1.98 V crossing, where the pole rule now holds as well)
    let at_agnd = "at 0.900 V (V_AGND, which references.v_agnd sets) needs";
    assert!(
        refused.lines().any(|line| line.starts_with("ss_cold") && line.contains(at_agnd)),
        "{refused}"
    );
}

// Finding 9: the current at every corner and crossing stays under the limit, and the budget holds at tt
#[test]
fn supply_current_holds_at_every_corner_and_crossing() {
    let sized = plan();
    let worst = checks::greatest(sized.corners.iter(), |r| r.operating.supply.total()).unwrap();
    println!(
        "worst supply current {:.2} uA at {}",
        worst.operating.supply.total() * 1e6,
        worst.operating.corner.name
    );
    assert!(worst.operating.supply.total() * 1e6 <= checks::CURRENT_LIMIT_UA);
    assert!(design_corner().operating.supply.total() * 1e6 <= checks::CURRENT_BUDGET_UA);
    assert!(
        sized
            .corners
            .iter()
            .any(|r| r.kind == Kind::Crossing && r.operating.corner.name == "ss_hot_low_rc")
    );
    assert!(sized.design.bias.core_n.gm_id >= 12.0);
}

// HAND CALCULATIONS AT THE DESIGN CORNER
#[test]
fn unity_gain_frequency_agrees_with_gm_over_the_miller_capacitor() {
    let result = design_corner();
    let design = &plan().design;
    let circuit = &result.circuit;
    let two_pi = 2.0 * std::f64::consts::PI;
    let one_pole = design.opamp.pair.gm_id * design.opamp.pair.current_a / (two_pi * design.capacitors.miller.farads);
    // A narrow loop puts the nulling resistor's zero and the second pole near the unity-gain frequency,
    // so both enter the hand form: the zero at 1 / 2 pi C_M (R_z - 1/gm6), the pole at gm6 over the output
    // node and the feedback network in series with the summing node
    let zero = 1.0 / (two_pi * circuit.miller * (circuit.nulling - 1.0 / circuit.gm6));
    let summing = circuit.c_plate + circuit.c_summing + circuit.c_in;
    let feedback = circuit.c_f + circuit.c_fb_half;
    let output = circuit.c2 + feedback * summing / (feedback + summing);
    let pole = circuit.gm6 / (two_pi * output);
    let gain = |f: f64| one_pole / f * (1.0 + (f / zero).powi(2)).sqrt() / (1.0 + (f / pole).powi(2)).sqrt();
    let (mut low, mut high) = (0.1 * one_pole, 10.0 * one_pole);
    for _ in 0..60 {
        let middle = (low * high).sqrt();
        if gain(middle) > 1.0 { low = middle } else { high = middle }
    }
    let hand = low;
    let ratio = result.ugbw_hz / hand;
    println!(
        "UGBW {:.3} MHz, gm1 / 2 pi C_c {:.3} MHz, with the zero at {:.2} MHz and the pole at {:.2} MHz {:.3} MHz",
        result.ugbw_hz / 1e6,
        one_pole / 1e6,
        zero / 1e6,
        pole / 1e6,
        hand / 1e6
    );
    // The rest of the loop, the fold nodes and the switch poles take some of it
    assert!((0.75..=1.1).contains(&ratio), "{ratio}");
}

#[test]
fn supply_current_agrees_with_the_branch_currents() {
    let design = &plan().design;
    let o = &design.opamp;
    let b = &design.bias;
    // Each side: the folding source (pair plus cascode current) and the second stage; the core's two
    // branches and the two cascode-bias branches
    let hand = 2.0 * o.source.current_a + 2.0 * o.driver.current_a + 4.0 * b.current_a;
    let predicted = design_corner().operating.supply.total();
    println!("supply {:.2} uA, branch sum {:.2} uA", predicted * 1e6, hand * 1e6);
    assert!((predicted / hand - 1.0).abs() < 0.15);
}

#[test]
fn input_noise_agrees_with_the_pair_and_the_load_devices() {
    let result = design_corner();
    let op = &result.operating;
    // 4kT gamma / gm for each side's pair, source and sinks referred by the pair's gm, twice for the
    // two sides, and 4kT R for the two chopper switches
    let kt4 = 4.0 * 1.380649e-23 * 300.15;
    let referred = |biased: &sizing::device::Biased| kt4 * biased.point.gamma() * biased.gm() / op.pair.gm().powi(2);
    let hand = 2.0 * (referred(&op.pair) + referred(&op.source) + 2.0 * referred(&op.sink_half))
        + 2.0 * kt4 * op.r_input_chopper;
    println!(
        "noise {:.2} nV/rtHz, by hand {:.2} nV/rtHz",
        result.input_noise.sqrt() * 1e9,
        hand.sqrt() * 1e9
    );
    assert!((result.input_noise / hand - 1.0).abs() < 0.05);
    let target = plan().design.spec.opamp.noise_nv * 1e-9;
    assert!((result.input_noise.sqrt() / target - 1.0).abs() < 0.1);
}

// At the loop bench's 1 MHz the prediction adds the flicker noise of the devices between the choppers
// and the second stage seen through the Miller capacitor's gain gm1 / (2 pi f C_M)
#[test]
fn noise_at_the_bench_frequency_adds_flicker_and_the_second_stage() {
    let result = design_corner();
    let op = &result.operating;
    let freq: f64 = 1e6;
    let gm1 = op.pair.gm();
    let flicker = |biased: &sizing::device::Biased| {
        biased.point.sfl * biased.width_um / freq.powf(biased.point.flicker_exponent)
    };
    let hand_flicker = 2.0 * (flicker(&op.pair) + flicker(&op.source) + 2.0 * flicker(&op.sink_half)) / gm1.powi(2);
    let kt4 = 4.0 * 1.380649e-23 * 300.15;
    let second_gate = 2.0 * kt4 * (op.driver.point.gamma() * op.driver.gm() + op.load.point.gamma() * op.load.gm())
        / op.driver.gm().powi(2);
    let first_gain = gm1 / (2.0 * std::f64::consts::PI * freq * result.circuit.miller);
    let hand_second = second_gate / first_gain.powi(2);
    let hand = result.input_noise + hand_flicker + hand_second;
    println!(
        "at 1 MHz {:.2} nV/rtHz, by hand {:.2} nV/rtHz (flicker {:.2}, second stage {:.2})",
        result.input_noise_bench.sqrt() * 1e9,
        hand.sqrt() * 1e9,
        hand_flicker.sqrt() * 1e9,
        hand_second.sqrt() * 1e9
    );
    assert!((result.input_noise_bench / hand - 1.0).abs() < 0.02);
    // the pair's own share at fs, which the sizing holds at or below its thermal floor
    let fs: f64 = 64e3;
    let (name, thermal, pair_flicker) = result.first_stage_fs[0];
    assert_eq!(name, "pair");
    let hand_pair = 2.0 * op.pair.point.sfl * op.pair.width_um / fs.powf(op.pair.point.flicker_exponent) / gm1.powi(2);
    assert!((pair_flicker / hand_pair - 1.0).abs() < 1e-9);
    assert!((thermal / (2.0 * op.pair.sth() / gm1.powi(2)) - 1.0).abs() < 1e-9);
    // both added terms count: without either the prediction would be at least 3 % lower in power
    assert!(hand_flicker > 0.03 * hand && hand_second > 0.03 * hand);
}

#[test]
fn dc_gain_agrees_with_the_stage_gains() {
    let result = design_corner();
    let op = &result.operating;
    // First stage: the pair's gm into the cascoded output, whose resistance is each cascode's
    // intrinsic gain times the resistance below it; second stage gm6 over gds6 + gds7
    let r_up = (op.pmos_cascode.gm() / op.pmos_cascode.gds()) / (op.pair.gds() + op.source.gds());
    let r_down = (op.nmos_cascode.gm() / op.nmos_cascode.gds()) / (2.0 * op.sink_half.gds());
    let first = op.pair.gm() * r_up * r_down / (r_up + r_down);
    let second = op.driver.gm() / (op.driver.gds() + op.load.gds());
    let hand_db = 20.0 * (first * second).log10();
    let model_db = 20.0 * result.dc_gain.log10();
    println!("DC gain {model_db:.1} dB, by hand {hand_db:.1} dB");
    // The hand form leaves out the cascodes' body effect, which the model counts
    assert!((model_db - hand_db).abs() < 3.0);
}

#[test]
fn the_input_pair_is_drawn_at_its_sized_width() {
    let design = &plan().design;
    let pair = design.opamp.pair_layout;
    let drawn = pair.finger_width_nm as f64 / 1000.0 * pair.fingers as f64;
    assert!((drawn - design.opamp.pair.width_um()).abs() < 1e-6);
    let needed = design.opamp.pair.current_a / design_corner().operating.pair.point.id;
    assert!(drawn >= 0.95 * needed, "{drawn} um drawn, {needed} um needed");
}

fn refusal(text: &str) -> String {
    match size(text) {
        Ok(sized) if sized.refusals.is_empty() => panic!("the design was accepted"),
        Ok(sized) => sized.refusals.join("\n"),
        Err(error) => format!("{error:#}"),
    }
}

/// The spec with one reference line changed, such as `v_agnd = 1.10` to `v_agnd = 0.3`
fn with_reference(line: &str, volts: &str) -> String {
    let (key, _) = line.split_once(" = ").unwrap();
    let changed = format!("{key} = {volts}\n");
    let text = spec_text().replace(&format!("{line}\n"), &changed);
    assert!(text.contains(&changed));
    text
}

fn with_v_agnd(volts: &str) -> String {
    with_reference("v_agnd = 1.10", volts)
}

// A V_AGND below the pair's V_GS turns the tail off, which no table holds; the sizing names the
// key and the headroom instead of the lookup that fails
#[test]
fn a_v_agnd_without_headroom_for_the_pair_is_refused_by_name() {
    for volts in ["0.3", "0.5", "0.7"] {
        let message = refusal(&with_v_agnd(volts));
        assert!(message.starts_with("the design is refused:"), "{message}");
        for corner in ["tt_27", "ss_cold", "ff_hot", "ss_cold_low_rc"] {
            assert!(
                message.contains(&format!("{corner}: M1 (input pair) over M0 (tail) needs V_AGND")),
                "{volts} V: {message}"
            );
        }
        assert!(
            message.contains(&format!("references.v_agnd = {volts} V is")),
            "{message}"
        );
        assert!(message.contains("mV short of headroom"), "{message}");
        assert!(message.contains("with the summing nodes settled 20 mV below V_AGND"), "{message}");
        // the need is the pair's V_GS over the tail plus the summing nodes' drop, each printed to 1 mV
        for line in message.lines().filter(|line| line.contains("needs V_AGND of at least")) {
            let number = |after: &str| -> f64 {
                let rest = line.split_once(after).unwrap_or_else(|| panic!("{line}")).1;
                rest.split(' ').next().unwrap().parse().unwrap()
            };
            let need_mv = number("needs V_AGND of at least ") * 1e3;
            let parts_mv = number("(V_GS = ") + number("V_DSAT + margin of ") + 20.0;
            assert!((need_mv - parts_mv).abs() <= 1.5, "{line}");
        }
        assert!(!message.contains("outside the table"), "{message}");
    }
}

/// Each corner's least V_AGND for the pair, read from a refusal
fn pair_needs(message: &str) -> Vec<(String, f64)> {
    const MARK: &str = ": M1 (input pair) over M0 (tail) needs V_AGND of at least ";
    message
        .lines()
        .filter_map(|line| {
            let (corner, rest) = line.split_once(MARK)?;
            Some((corner.to_string(), rest.split(' ').next()?.parse().ok()?))
        })
        .collect()
}

// Just below the pair's need at the neediest corner its line is there, just above it is not
#[test]
fn the_pair_headroom_holds_just_inside_its_limit() {
    let needs = pair_needs(&refusal(&with_v_agnd("0.5")));
    assert_eq!(needs.len(), 13);
    let (corner, need) = checks::greatest(needs.iter(), |(_, volts)| *volts).unwrap();
    // The need is printed to 1 mV, so 1 mV either side is past it
    let short = refusal(&with_v_agnd(&format!("{:.3}", need - 0.001)));
    assert!(pair_needs(&short).iter().any(|(c, _)| c == corner), "{short}");
    let enough = match size(&with_v_agnd(&format!("{:.3}", need + 0.001))) {
        Ok(sized) => sized.refusals.join("\n"),
        Err(error) => format!("{error:#}"),
    };
    assert!(pair_needs(&enough).is_empty(), "{enough}");
    assert!(!enough.contains("outside the table"), "{enough}");
}

// A V_R above the lowest vdd forward-biases the excitation pfet's body, which no table holds; 10 mV
// above it is refused at every corner of 1.62 V, and exactly at it nothing is said of V_R
#[test]
fn a_v_r_above_the_lowest_supply_is_refused_by_name() {
    let message = refusal(&with_reference("v_r = 1.60", "1.63"));
    assert!(message.starts_with("the design is refused:"), "{message}");
    let low_supply = ["ss_cold", "ss_hot", "ff_hot_1v62", "ss_cold_low_rc", "ss_hot_low_rc"];
    for corner in low_supply {
        let line = format!(
            "{corner}: the pfet switches at V_R (excitation to V_R) pass 1.630 V with vdd at 1.62 V, so V_BS = -0.010 V"
        );
        assert!(message.contains(&line), "{message}");
    }
    assert!(
        message.contains("references.v_r must set that node 10 mV lower"),
        "{message}"
    );
    assert_eq!(message.lines().count(), 1 + low_supply.len(), "{message}");
    let at_supply = match size(&with_reference("v_r = 1.60", "1.62")) {
        Ok(sized) => sized.refusals.join("\n"),
        Err(error) => format!("{error:#}"),
    };
    assert!(!at_supply.contains("at V_R"), "{at_supply}");
    assert!(!at_supply.contains("outside the table"), "{at_supply}");
}

// GATE DRIVERS

#[test]
fn every_gate_driver_meets_its_edge_without_waste() {
    use brusize::gmid::Mos;
    use brusize::sizing::drivers::{self, EDGE_S};
    let sized = plan();
    assert_eq!(sized.drivers.len(), drivers::ROLES.len());
    for driver in &sized.drivers {
        let mut slower: f64 = 0.0;
        for (mos, width) in [(Mos::N, driver.nfet_width_um), (Mos::P, driver.pfet_width_um)] {
            let edge = drivers::edge_s(tables(), mos, width, driver.load_f).unwrap();
            slower = slower.max(edge);
            assert!(edge <= EDGE_S * 1.001, "{}: {:.2} ns", driver.role.name, edge * 1e9);
            // wider than the least width only where the edge needs it
            if width > 0.42 + 1e-9 {
                assert!(
                    edge > 0.95 * EDGE_S,
                    "{}: {:.2} ns at {width} um",
                    driver.role.name,
                    edge * 1e9
                );
            }
        }
        // the edge that the sizing file reports is the slower one at the sized widths, not the limit
        assert!(
            (driver.edge_s - slower).abs() <= 1e-9 * slower,
            "{}: {} against {slower}",
            driver.role.name,
            driver.edge_s
        );
        assert!(
            driver.load_f > 30e-15 && driver.load_f < 1e-12,
            "{}: {} F",
            driver.role.name,
            driver.load_f
        );
    }
}

#[test]
fn a_driver_just_past_its_widest_is_refused_by_name() {
    use brusize::gmid::Mos;
    use brusize::sizing::drivers::{self, EDGE_S, Role};
    let design = &plan().design;
    fn role(gates: usize) -> Role {
        // a leaked &'static slice keeps Role's shape for a count chosen at run time
        let loads: &'static [(&'static str, usize)] = Box::leak(vec![("plate steering", gates)].into_boxed_slice());
        Role {
            name: "test driver",
            input: "phi1",
            loads,
            reason: "a load that grows one plate-steering gate at a time",
        }
    }
    let load = |gates: usize| drivers::size_roles(design, tables(), &[role(gates)]).unwrap()[0].load_f;
    let (one, per_gate) = (load(1), load(2) - load(1));
    // the width needed, read at the 40 um that the widest driver is drawn at, since the current per
    // um changes with the finger width
    let widest = 40.0;
    let width = |gates: usize| {
        let load = one + per_gate * (gates - 1) as f64;
        [Mos::N, Mos::P]
            .map(|mos| widest * drivers::edge_s(tables(), mos, widest, load).unwrap() / EDGE_S)
            .into_iter()
            .fold(0.0, f64::max)
    };
    let last = (2..2000).take_while(|&gates| width(gates) <= widest).last().unwrap();
    assert!(
        drivers::size_roles(design, tables(), &[role(last)]).is_ok(),
        "{last} gates"
    );
    let error = drivers::size_roles(design, tables(), &[role(last + 1)]).unwrap_err();
    assert!(format!("{error:#}").contains("test driver needs"), "{error:#}");
}

// Finding 17: the pole rule of the switches in the loop holds at the crossings too. The plate switches
// sized for it pass at ss, -40 C and 1.98 V, and the same switches at three quarters of their width fail
// there with a line that names the crossing. The sizing keeps a factor of 0.8 in hand, and a narrower
// finger conducts a little more per um, so 0.8 of the width still passes.
#[test]
fn the_switch_pole_rule_holds_at_the_crossing_and_fails_just_past_it() {
    use brusize::sizing::corners;
    let design = &plan().design;
    let (kind, crossing) = corners::all().into_iter().find(|(_, c)| c.name == "ss_cold_1v98").unwrap();
    let result = design.evaluate(tables(), kind, &crossing).unwrap();
    let sized = design.check(tables(), &result);
    assert!(!sized.iter().any(|line| line.contains("plate steering")), "{sized:?}");

    let mut narrow = design.clone();
    for switch in narrow.switches.iter_mut().filter(|s| s.role.name == "plate steering") {
        switch.width_um *= 0.75;
    }
    let result = narrow.evaluate(tables(), kind, &crossing).unwrap();
    let refused = narrow.check(tables(), &result).join("\n");
    assert!(refused.contains("ss_cold_1v98: plate steering"), "{refused}");
    assert!(refused.contains("times the"), "{refused}");
}
