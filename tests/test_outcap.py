# ----------------------------------------------------------------------------
# test_outcap.py: output capacitance of the extracted layout
# ----------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import pytest

from twigs import decks, kit as kitmod, outcap
from twigs.measure import MeasureError
from twigs.outcap import OutcapError

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__inv_1"
OUTPUT = "Y"
LEVELS = ({"A": 0}, {"A": 1})
SLOW_RAMP = 2 * outcap.RAMP
HAND_AGREEMENT = 0.25         # hand estimate against the measured difference
RAMP_AGREEMENT = 0.03         # difference between views at two ramps
STEP_AGREEMENT = 0.005        # difference between views at half the time step
SHOWN = ("lmin", "lmax", "wmin", "wmax", "cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws",
         "cjswgs", "mjswgs", "pbswgs")


def ngspice(folder, text):
    """Run one deck in its own folder, one thread; the output text."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, check=False, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


@pytest.fixture(scope="module")
def subset(kit, tmp_path_factory):
    path = tmp_path_factory.mktemp("models") / "tt.spice"
    path.write_text(kitmod.model_subset(kit, "tt"))
    return path


@pytest.fixture(scope="module")
def models(subset):
    return outcap.read_models(subset)


# The extraction and the charge runs are made once for the outcap xdist group.
@pytest.fixture(scope="module")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    done = subprocess.run(["signoff", "extract", "signoff/twigs_layout.toml", CELL,
                           "--to", str(folder / "to"), "--out", str(folder / "out")],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    layout = folder / "to" / f"{CELL}.spice"
    return {"drawn": (ROOT / "cells" / "sky130" / f"{CELL}.sp").read_text(),
            "layout": layout.read_text()}


@pytest.fixture(scope="module")
def measured(kit, corner, subset, views, tmp_path_factory):
    """Output charge of both views by run: normal, slow ramp, and half the time step."""
    folder = tmp_path_factory.mktemp("cout")
    runs = {"normal": (outcap.RAMP, None), "slow": (SLOW_RAMP, None),
            "fine": (outcap.RAMP, outcap.RAMP * outcap.STEP_SHARE / 2)}
    charges = {}
    for run, (ramp, step) in runs.items():
        for view, netlist in views.items():
            results = []
            for levels in LEVELS:
                deck = outcap.render_cout(kit, corner, CELL, OUTPUT, netlist, levels, subset,
                                          folder / run, view, ramp=ramp, step=step)
                results.append((deck, ngspice(deck.path.parent / deck.path.stem, deck.text)))
            charges[run, view] = outcap.output_charge(results)
    return charges


def added(measured, corner, run="normal"):
    return outcap.added_capacitance(measured[run, "drawn"], measured[run, "layout"], corner.vdd)


# ----------------------------------------------------------------------------
# Added capacitance of inv_1 against the hand estimate
# ----------------------------------------------------------------------------

@pytest.mark.xdist_group("outcap")
def test_added_capacitance_against_hand_estimate(measured, corner, views, models):
    hand = outcap.hand_estimate(views["layout"], models, corner.vdd, corner.temperature,
                                OUTPUT)
    print(f"hand estimate {hand.total:.4f} fF: wiring {hand.wiring:.4f} fF "
          f"({', '.join(hand.capacitors)}), NMOS junction {hand.nmos:.4f} fF, "
          f"PMOS junction {hand.pmos:.4f} fF")
    for junction in hand.junctions:
        print(f"  {junction.device} {junction.kind} {junction.side} {junction.card}: "
              + ", ".join(f"{term} {charge * 1e15:.4f} fC" for term, charge
                          in junction.layout.items())
              + f"; drawn {sum(junction.drawn.values()) * 1e15:.4f} fC")
    for label, edges in added(measured, corner).items():
        for edge, value in edges.items():
            print(f"{label} {edge}: measured {value:.4f} fF, hand {hand.total:.4f} fF, "
                  f"{hand.total / value - 1:+.2%}")
            assert hand.total == pytest.approx(value, rel=HAND_AGREEMENT, abs=0)


# Listed miss: on inv_1 the NMOS part falls by 11 % and the PMOS part rises by 18 %
# when the models are exchanged, so the total moves by under 4 % and stays inside the
# 25 % bound. It stands on signoff/pending as plan:miss:outcap-swap.
@pytest.mark.xdist_group("outcap")
@pytest.mark.xfail(strict=True, reason="the exchanged-model estimate lands within 4 % of "
                                       "the measurement on inv_1, inside the 25 % bound")
def test_swapped_devices_miss_the_measurement(measured, corner, views, models):
    swapped = outcap.hand_estimate(views["layout"], models, corner.vdd, corner.temperature,
                                   OUTPUT, swap=True)
    print(f"swapped estimate {swapped.total:.4f} fF: NMOS junction {swapped.nmos:.4f} fF, "
          f"PMOS junction {swapped.pmos:.4f} fF")
    for label, edges in added(measured, corner).items():
        for edge, value in edges.items():
            miss = swapped.total / value - 1
            print(f"{label} {edge}: measured {value:.4f} fF, swapped {swapped.total:.4f} fF, "
                  f"{miss:+.2%}")
            assert abs(miss) > HAND_AGREEMENT


@pytest.mark.xdist_group("outcap")
def test_added_capacitance_does_not_depend_on_ramp(measured, corner):
    fast, slow = added(measured, corner), added(measured, corner, "slow")
    for label in fast:
        for edge in outcap.EDGES:
            print(f"{label} {edge}: {fast[label][edge]:.4f} fF at {outcap.RAMP * 1e12:g} ps, "
                  f"{slow[label][edge]:.4f} fF at {SLOW_RAMP * 1e12:g} ps")
            assert fast[label][edge] == pytest.approx(slow[label][edge], rel=RAMP_AGREEMENT,
                                                      abs=0)


@pytest.mark.xdist_group("outcap")
def test_added_capacitance_holds_at_half_the_time_step(measured, corner):
    normal, fine = added(measured, corner), added(measured, corner, "fine")
    for label in normal:
        for edge in outcap.EDGES:
            assert normal[label][edge] == pytest.approx(fine[label][edge], rel=STEP_AGREEMENT,
                                                        abs=0)


# ----------------------------------------------------------------------------
# Drawn view on its own
# ----------------------------------------------------------------------------

@pytest.mark.xdist_group("outcap")
def test_drawn_view_between_its_hand_bounds(measured, corner, views, models):
    # On the edge that ends at the rail of the device that is on, the channel current
    # flows only during the ramp, so the charge at two ramps extrapolates to the
    # capacitive charge at zero ramp. Overlap alone leaves out the gate-edge junction
    # that BSIM4 puts on every drain, with or without ad and pd, and falls short.
    for levels in LEVELS:
        bounds = outcap.drawn_estimate(views["drawn"], models, corner.vdd,
                                       corner.temperature, OUTPUT, levels)
        label = outcap.state_label(levels.items())
        charge = outcap.zero_ramp(
            (outcap.RAMP, measured["normal", "drawn"][label][bounds.quiet]),
            (SLOW_RAMP, measured["slow", "drawn"][label][bounds.quiet]))
        value = charge / corner.vdd * 1e15
        print(f"{label} {bounds.quiet}: drawn {value:.4f} fF at zero ramp, overlap "
              f"{bounds.overlap:.4f} fF, junction {bounds.junction:.4f} fF, channel up to "
              f"{bounds.channel:.4f} fF")
        assert bounds.lower <= value <= bounds.upper


# ----------------------------------------------------------------------------
# Model bins and junction values against ngspice
# ----------------------------------------------------------------------------

@pytest.mark.xdist_group("outcap")
def test_bins_and_junction_values_as_ngspice_reads_them(kit, corner, subset, views, models,
                                                        tmp_path):
    netlist = outcap.read_netlist(views["layout"])
    found = outcap.output_devices(netlist, models, OUTPUT)
    deck = outcap.render_cout(kit, corner, CELL, OUTPUT, views["layout"], {"A": 0}, subset,
                              tmp_path, "layout")
    shows = []
    for device in found:
        shows.append(f'echo "device {device.instance.name}"')
        shows.append(f"showmod m.xdut.{device.instance.name.lower()}.m{device.device.name} : "
                     + " ".join(SHOWN))
    text = deck.text.replace(".endc", "\n".join(shows) + "\n.endc")
    output = ngspice(tmp_path / "show", text)

    read, current = {}, None
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            current = read.setdefault(words[1], {})
        elif current is not None and len(words) == 2 and words[0] in SHOWN:
            current[words[0]] = float(words[1])
    for device in found:
        shown = read[device.instance.name]
        assert sorted(shown) == sorted(SHOWN), output[-2000:]
        for key in SHOWN:
            assert models.value(device.card, key) == pytest.approx(shown[key], rel=1e-5), key


@pytest.mark.xdist_group("outcap")
def test_no_bin_for_the_device_fails(models, views):
    text = views["layout"].replace("w=0.65", "w=0.05")
    with pytest.raises(OutcapError, match="no bin of nshort_model holds"):
        outcap.hand_estimate(text, models, 1.8, 25.0, OUTPUT)


TWO_BINS = """
.option scale=1.0u
.subckt dev d g s b
.param l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
Mdev d g s b card l={l} w={w} ad={ad} as={as} pd={pd} ps={ps} nf={nf}
.ends
"""
NARROW = ".model card.{n} nmos level=54 lmin=1e-7 lmax=2e-7 wmin=1e-6 wmax=2e-6\n"
WIDE = ".model card.{n} nmos level=54 lmin=1e-7 lmax=2e-7 wmin=2e-6 wmax=3e-6\n"


@pytest.mark.parametrize("first, second", [(NARROW, WIDE), (WIDE, NARROW)],
                         ids=["narrow first", "wide first"])
def test_shared_bin_edge_takes_the_bin_defined_last(first, second):
    models = outcap.read_models(TWO_BINS + first.format(n=1) + second.format(n=2))
    card = outcap.pick_bin(models, "dev", 1.5e-7, 2e-6)
    assert card.name == "card.2"
    assert models.value(card, "wmin" if second == WIDE else "wmax") == 2e-6


@pytest.mark.parametrize("width, fits", [(3e-6 + 0.9e-9, True), (3e-6 + 1.1e-9, False),
                                         (1e-6 - 0.9e-9, True), (1e-6 - 1.1e-9, False)],
                         ids=["inside top", "past top", "inside bottom", "past bottom"])
def test_bin_edge_tolerance(width, fits):
    models = outcap.read_models(TWO_BINS + NARROW.format(n=1) + WIDE.format(n=2))
    if fits:
        outcap.pick_bin(models, "dev", 1.5e-7, width)
    else:
        with pytest.raises(OutcapError, match="no bin of card holds"):
            outcap.pick_bin(models, "dev", 1.5e-7, width)


# ----------------------------------------------------------------------------
# Model text
# ----------------------------------------------------------------------------

def test_parameter_expressions():
    models = outcap.read_models(".param a = {b*2} c = 'b + 1u'\n"
                                ".param b = {0.5+corner*0.0} + mc*GAUSS(0,0.1,1)\n"
                                ".param corner = 1 mc = 0\n")
    assert models.param("a", "test") == 1.0
    assert models.param("c", "test") == pytest.approx(0.5 + 1e-6, rel=1e-12)


@pytest.mark.parametrize("text, error", [
    (".param a = {b*2}\n", "parameter b is not defined"),
    (".param a = {b}\n.param b = {a}\n", "defined through itself"),
    (".param a = {frob(2)}\n", "unknown function frob"),
    (".param a = {2 *}\n", "cannot evaluate"),
    (".param a = 1\n.param a = 2\n", "defined twice"),
], ids=["undefined", "circular", "unknown function", "garbled", "twice"])
def test_bad_parameter_text_fails(text, error):
    with pytest.raises(OutcapError, match=error):
        outcap.read_models(text).param("a", "test")


def test_device_missing_from_subset_fails(models, subset):
    with pytest.raises(OutcapError, match=f"device nokit_nfet has no subcircuit .* in {subset}"):
        models.device("nokit_nfet")


def test_card_without_junction_capacitance_fails():
    models = outcap.read_models(TWO_BINS + ".model card.1 nmos level=54 lmin=1e-7 lmax=2e-7 "
                                "wmin=1e-6 wmax=2e-6 tnom=25 mjs=0.5 pbs=0.8\n")
    card = outcap.pick_bin(models, "dev", 1.5e-7, 1.5e-6)
    with pytest.raises(OutcapError, match=r"gives no cj \(cjd, cjs\)"):
        outcap.junction_components(models, card, "d", 25.0)


def test_wiring_counts_capacitors_with_one_end_on_the_output(models):
    text = (".subckt cell A VGND VNB VPB VPWR Y\n"
            "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "C1 Y VGND 1f\nC2 A Y 2f\nC3 A VGND 4f\nC4 Y Y 8f\n.ends\n")
    hand = outcap.hand_estimate(text, models, 1.8, 25.0, "Y")
    assert hand.capacitors == ("C1", "C2")
    assert hand.wiring == pytest.approx(3.0, rel=1e-12)
    assert hand.nmos == 0 and hand.pmos == 0


# ----------------------------------------------------------------------------
# Deck and measured lines
# ----------------------------------------------------------------------------

@pytest.mark.xdist_group("outcap")
def test_deck_settings(kit, corner, subset, views, tmp_path):
    deck = outcap.render_cout(kit, corner, CELL, OUTPUT, views["drawn"], {"A": 1}, subset,
                              tmp_path, "drawn")
    lines = deck.text.splitlines()
    assert lines[0].startswith(f"* TWIGS output charge deck: {CELL} drawn view A ")
    assert f".options {decks.OPTIONS}" in lines
    assert f"vhold1 hold1 0 {corner.vdd}" in lines
    assert f"xdut hold1 vgnd vgnd vpwr vpwr out {CELL}" in lines
    assert deck.path == tmp_path / CELL / "cout_drawn_A1_r20ps.sp"


@pytest.mark.xdist_group("outcap")
@pytest.mark.parametrize("levels, error", [({}, "inputs A have no held level"),
                                           ({"A": 2}, "is not 0 or 1"),
                                           ({"A": 1, "B": 0}, "B is not an input")],
                         ids=["unheld", "level 2", "extra pin"])
def test_deck_needs_every_input_held(kit, corner, subset, views, tmp_path, levels, error):
    with pytest.raises(OutcapError, match=error):
        outcap.render_cout(kit, corner, CELL, OUTPUT, views["drawn"], levels, subset,
                           tmp_path, "drawn")


GOOD = "charge1_0 = -1.5e-15\ncharge2_0 = 2.5e-15\nsteps = 1\n"


@pytest.fixture
def deck(kit, corner, subset, views, tmp_path):
    return outcap.render_cout(kit, corner, CELL, OUTPUT, views["drawn"], {"A": 1}, subset,
                              tmp_path, "drawn")


@pytest.mark.xdist_group("outcap")
def test_measured_lines_give_signed_charge(deck):
    assert outcap.output_charge([(deck, GOOD)]) == {"A": {"rise": 1.5e-15, "fall": 2.5e-15}}


@pytest.mark.parametrize("output, error", [
    (GOOD.replace("charge2_0 = 2.5e-15\n", ""), "charge2 missing"),
    (GOOD.replace("-1.5e-15", "-1.5e-1x5"), "unparsed value"),
    (GOOD.replace("steps = 1\n", ""), "truncated"),
    (GOOD.replace("2.5e-15", "nan"), "non-finite"),
    (GOOD + "Error: measure m_qf failed\n", "ngspice reported"),
], ids=["missing", "garbled", "truncated", "nan", "failed"])
@pytest.mark.xdist_group("outcap")
def test_missing_or_garbled_lines_fail_with_the_deck(deck, output, error):
    with pytest.raises(MeasureError, match=error) as raised:
        outcap.output_charge([(deck, output)])
    assert str(deck.path) in str(raised.value)


def test_added_capacitance_checks():
    drawn = {"A": {"rise": 1e-15, "fall": 2e-15}}
    layout = {"A": {"rise": 2.8e-15, "fall": 3.8e-15}}
    assert outcap.added_capacitance(drawn, layout, 1.8) == {
        "A": {"rise": pytest.approx(1.0, rel=1e-12), "fall": pytest.approx(1.0, rel=1e-12)}}
    with pytest.raises(MeasureError, match="can only add charge"):
        outcap.added_capacitance(layout, drawn, 1.8)
    with pytest.raises(MeasureError, match="differ"):
        outcap.added_capacitance(drawn, {"!A": layout["A"]}, 1.8)
    with pytest.raises(MeasureError, match="no charge for layout fall"):
        outcap.added_capacitance(drawn, {"A": {"rise": 2.8e-15}}, 1.8)
    with pytest.raises(MeasureError, match="not a positive voltage"):
        outcap.added_capacitance(drawn, layout, 0.0)


def test_zero_ramp_line():
    assert outcap.zero_ramp((1.0, 3.0), (2.0, 5.0)) == pytest.approx(1.0, rel=1e-12)
    assert outcap.zero_ramp((2.0, 5.0), (1.0, 3.0)) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(MeasureError, match="give no line"):
        outcap.zero_ramp((1.0, 3.0), (1.0, 5.0))
