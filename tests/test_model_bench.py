import importlib.util
import math
import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from rampf import filterrun, measure, model, transfer

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 1.2

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def write_raw(path, time, vectors):
    """A transient raw file in ngspice's binary layout, named as ngspice's own so the reader takes its dialect."""
    names = list(vectors)
    header = ["Title: synthetic", "Date: none", "Command: ngspice layout, written by the test",
              "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names) + 1}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names, start=1)]
    header.append("Binary:")
    data = np.column_stack([time] + [vectors[name] for name in names]).astype("<f8")
    pathlib.Path(path).write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def pulses(time, starts, length, edge=1e-9):
    """vdd between each start and start + length (measured at vdd/2), with linear edges."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((time - start - length) / edge + 0.5, 0, 1)
        wave += VDD * (rise - fall)
    return wave


# deck includes

def test_deck_text_leaves_out_includes_of_listed_cells(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "listed.spice").write_text(".subckt listed a b\nr1 a b 1k\n.ends listed\n")
    (tmp_path / "spice" / "other.spice").write_text(".SUBCKT other a b\nr1 a b 1k\n.ends other\n")
    (tmp_path / "frame.inc").write_text("r9 x 0 1k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include spice/listed.spice\n.inc spice/other.spice\n.include frame.inc\n"
                    "x1 a b listed\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt LISTED a b\nr1 a b 2k\n.ends\n")

    lines = model.deck_text(deck, tmp_path / "header.spice", netlist, root=tmp_path).splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {netlist}"]
    includes = [line for line in lines if line.startswith(".include")]
    assert f".include {tmp_path / 'spice' / 'listed.spice'}" not in includes
    assert f".include {tmp_path / 'spice' / 'other.spice'}" in includes
    assert f".include {tmp_path / 'frame.inc'}" in includes

    # with nothing listed, every include stays
    netlist.write_text("* no cells\n")
    text = model.deck_text(deck, tmp_path / "header.spice", netlist, root=tmp_path)
    assert f".include {tmp_path / 'spice' / 'listed.spice'}" in text


def test_deck_text_refuses_a_file_that_is_listed_in_part(tmp_path):
    (tmp_path / "both.spice").write_text(".subckt listed a b\n.ends\n.subckt other a b\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include both.spice\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt listed a b\n.ends\n")
    with pytest.raises(model.ModelError, match="beside other"):
        model.deck_text(deck, tmp_path / "header.spice", netlist, root=tmp_path)


def test_deck_text_refuses_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include absent.spice\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(model.ModelError, match="absent.spice"):
        model.deck_text(deck, tmp_path / "header.spice", tmp_path / "cells.spice", root=tmp_path)


# effective capacitors of the networks

# Plain capacitors of the kit's area and perimeter figures and 1 kOhm switches, so the
# networks hold exactly their netted units and nothing else. ngspice's own switch stays
# open in ac whatever its control, so the switches are conductances set at the operating point.
PLAIN_CELLS = """* plain stand-ins for the test
.subckt cap_cmim plus minus w=1u l=1u
c1 plus minus {1.5e-3*w*l + 40e-12*2*(w+l)}
.ends cap_cmim
.subckt rampf_tgate a b en en_b vdd vss
b1 a b i=v(a,b)*(v(en,vss) > {vdd/2} ? 1e-3 : 1e-16)
.ends rampf_tgate
.subckt rampf_refswitch a b en en_b vdd vss
b1 a b i=v(a,b)*(v(en,vss) > {vdd/2} ? 1e-3 : 1e-16)
.ends rampf_refswitch
"""


def network_root(tmp_path, change=None):
    """A project root with copies of the network and wire netlists, one of them changed."""
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    for name in ("rampf_integrator_network", "rampf_biquad_network", "rampf_summing_wire"):
        shutil.copy(ROOT / "spice" / f"{name}.spice", root / "spice")
    if change:
        name, old, new = change
        path = root / "spice" / f"{name}.spice"
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return root


def run_networks(folder, root, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "model_networks.sp"
    deck.write_text(model.deck_text(bench.NETWORK_DECK, header, netlist, root=root))
    model.run_ngspice(deck, folder / "model_networks.log")
    return model.read_networks(folder)


@pytest.fixture
def plain(tmp_path):
    (tmp_path / "header.spice").write_text(f".param vdd={VDD}\n")
    (tmp_path / "cells.spice").write_text(PLAIN_CELLS)
    return tmp_path / "header.spice", tmp_path / "cells.spice"


def test_networks_give_their_netted_capacitors(tmp_path, plain):
    found = run_networks(tmp_path / "run", network_root(tmp_path), *plain)
    netted = model.netlist_capacitors(ROOT / "spice")
    for name in model.CAPACITORS:
        assert found[name] == pytest.approx(netted[name], rel=1e-6), name
    # unequal values, so a branch read from the wrong drive or state shows
    assert found["int1"] != pytest.approx(found["int1"] + found["damp1"], rel=1e-3)
    assert found["sum3"] == pytest.approx(25e-15 / transfer.unit_capacitance(), rel=1e-6)


def test_networks_refuse_a_branch_of_the_wrong_sign(tmp_path, plain):
    # fb2 on A3's output of the same side closes the loop with the wrong sign
    root = network_root(tmp_path, ("rampf_biquad_network", "xsfop fp out3n", "xsfop fp out3p"))
    text = (root / "spice" / "rampf_biquad_network.spice").read_text()
    (root / "spice" / "rampf_biquad_network.spice").write_text(text.replace("xsfon fn out3p", "xsfon fn out3n"))
    with pytest.raises(model.ModelError, match="fb2 reads -"):
        run_networks(tmp_path / "run", root, *plain)


def test_networks_refuse_a_charge_that_is_no_capacitance(tmp_path, plain):
    # a leaky path from a summing node, 20 MOhm into 1 pF, turns its charge with frequency
    root = network_root(tmp_path, ("rampf_summing_wire", "cwn sumn vss 25f", "cwn sumn vss 25f\nrl sumn l 20meg\ncl l vss 1p"))
    with pytest.raises(model.ModelError, match="not a capacitance"):
        run_networks(tmp_path / "run", root, *plain)


def spoil(path, change, garble):
    """Remove path, cut it in half or garble it."""
    data = path.read_bytes()
    if change == "missing":
        path.unlink()
    elif change == "truncated":
        path.write_bytes(data[:len(data) // 2])
    else:
        path.write_bytes(garble(data))


@pytest.mark.parametrize("change", ["missing", "truncated", "garbled"])
def test_networks_refuse_a_bad_raw_file(tmp_path, plain, change):
    folder = tmp_path / "run"
    run_networks(folder, network_root(tmp_path), *plain)
    spoil(folder / "phi2_vs2.raw", change, lambda data: data.replace(b"No. Points", b"No. Pxxxxx"))
    with pytest.raises(model.ModelError, match="phi2_vs2.raw"):
        model.read_networks(folder)


# a plate coupling planted across section 1's input capacitor, on the kit's devices

PLANT_F = 2.3e-15
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/absent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


@pytest.fixture
def kit(tmp_path, monkeypatch):
    # no kit is a failure here, never a skip
    models = KIT / "models"
    assert (models / "cornerMOSlv.lib").is_file(), f"no SG13G2 models under {models}"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.lib {models}/cornerRES.lib res_typ\n"
                      f".lib {models}/cornerCAP.lib cap_typ\n.temp 27\n.param vdd={VDD}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice/rampf_tgate.spice").read_text() + (ROOT / "spice/rampf_refswitch.spice").read_text())
    init = tmp_path / "init"
    init.mkdir()
    osdi = "".join(f"osdi {KIT / 'osdi' / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi"))
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + osdi)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    return header, netlist


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("verilator"))


def test_plate_coupling_moves_the_capacitor_and_the_gain(tmp_path, kit, binary):
    clean = run_networks(tmp_path / "clean", ROOT, *kit)
    root = network_root(tmp_path)
    path = root / "spice" / "rampf_integrator_network.spice"
    text = path.read_text()
    for half in "pn":
        line = f"xcin1{half}1 x{half} a{half} cap_cmim"
        assert line in text
        text = text.replace(line, f"cplant{half} x{half} a{half} 2.3f\n{line}", 1)
    path.write_text(text)
    planted = run_networks(tmp_path / "planted", root, *kit)

    # the kit's capacitor sits near its typical value, and the plant adds exactly its own value
    assert clean["in1"] == pytest.approx(1.5, rel=0.02)
    assert planted["in1"] - clean["in1"] == pytest.approx(PLANT_F / transfer.unit_capacitance(), rel=0.01)
    for name in model.CAPACITORS:
        if name != "in1":
            assert planted[name] == pytest.approx(clean[name], rel=1e-5), name

    # the gain follows the input capacitor alone, about 0.05 dB
    gains = []
    for name, capacitors in (("clean", clean), ("planted", planted)):
        params = tmp_path / f"{name}.params"
        model.write_parameters(params, model.parameters(capacitors))
        gains.append(abs(model.tone_gain(binary, params, tmp_path, 1e5, 0.25, 20, 400)[0]))
    expected = 20 * math.log10(planted["in1"] / clean["in1"])
    assert 20 * math.log10(gains[1] / gains[0]) == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(0.05, abs=0.01)


# hold-phase gains

HOLD_GAINS = (0.004, -0.005, 0.0015)


def hold_run(path, gains=HOLD_GAINS, periods=9, swap=False, flat=False, seed=3):
    """Outputs that jump to a new level in each phi2 and change by g * level + c + a * (-1)^n in each phi1.

    Period k has phi1 high from 6 to 247 ns and phi2 from 256 to 489 ns; the holds run
    from 489 ns to 747 ns.
    """
    time = np.arange(0, periods * 500e-9, 0.25e-9)
    starts = np.arange(periods) * 500e-9
    phi1 = pulses(time, starts + 6e-9, 241e-9)
    phi2 = pulses(time, starts + 256e-9, 233e-9)
    generator = np.random.default_rng(seed)
    vectors = {"v(xfilt.phi1)": phi2 if swap else phi1, "v(xfilt.phi2)": phi1 if swap else phi2}
    for amp, (plus, minus) in model.HOLD_OUTPUTS.items():
        levels = np.full(periods, 0.1) if flat else generator.uniform(-0.25, 0.25, periods)
        points, values, value = [0.0], [0.0], 0.0
        for k in range(periods - 1):
            # new level during phi2 of period k, hold change during phi1 of period k + 1
            value = levels[k]
            points += [starts[k] + 370e-9, starts[k] + 371e-9]
            values += [values[-1], value]
            value += gains[amp - 1] * levels[k] - 0.1e-3 + 0.2e-3 * (-1) ** k
            points += [starts[k] + 600e-9, starts[k] + 601e-9]
            values += [values[-1], value]
        output = np.interp(time, points, values)
        vectors[plus], vectors[minus] = 0.4 + output / 2, 0.4 - output / 2
    write_raw(path, time, vectors)
    return path


def test_hold_gains_of_a_known_run(tmp_path):
    found = model.hold_gains(hold_run(tmp_path / "hold.raw"), VDD)
    assert found == pytest.approx(HOLD_GAINS, abs=1e-7)


def test_hold_gains_refuse_swapped_phases(tmp_path):
    with pytest.raises(model.ModelError, match="rms beside the fit"):
        model.hold_gains(hold_run(tmp_path / "hold.raw", swap=True), VDD)


def test_hold_gains_refuse_a_flat_or_short_run(tmp_path):
    with pytest.raises(model.ModelError, match="spans"):
        model.hold_gains(hold_run(tmp_path / "flat.raw", flat=True), VDD)
    with pytest.raises(model.ModelError, match="hold phases, fewer than"):
        model.hold_gains(hold_run(tmp_path / "short.raw", periods=5), VDD)


@pytest.mark.parametrize("change", ["missing", "truncated", "garbled"])
def test_hold_gains_refuse_a_bad_raw_file(tmp_path, change):
    def garble(data):
        start = data.index(b"Binary:\n") + len(b"Binary:\n")
        return data[:start] + b"\xff" * 64 + data[start + 64:]

    path = hold_run(tmp_path / "hold.raw")
    spoil(path, change, garble)
    with pytest.raises(model.ModelError, match="hold.raw"):
        model.hold_gains(path, VDD)


# the model bench's transistor gain and phase lengths

PHASE1 = 241e-9
PHASE2 = 229e-9


def filter_run(folder, gain, stop=25e-6, delay=3e-9):
    """The filter's vectors: common modes settling from 0.2 V with 1 us, a 100 kHz output of the
    given gain against the 0.25 V input, phi1d falling delay after phi1 with a glitch of 10% of
    the output around its fall."""
    time = np.arange(0, stop, 0.5e-9)
    starts = np.arange(int(stop / 500e-9)) * 500e-9
    common = 0.4 - 0.2 * np.exp(-time / 1e-6)
    output = gain * bench.AMPLITUDE * np.sin(2 * np.pi * bench.TONE_HZ * time + 0.7)
    late = 6e-9 + PHASE1 + delay
    glitch = np.zeros_like(time, dtype=bool)
    for start in starts:
        glitch |= (time > start + late - 0.4e-9) & (time < start + late + 1e-9)
    output = np.where(glitch, 1.1 * output, output)
    vectors = {"v(xfilt.phi1)": pulses(time, starts + 6e-9, PHASE1),
               "v(xfilt.phi2)": pulses(time, starts + 256e-9, PHASE2),
               "v(xfilt.phi1d)": pulses(time, starts + 6e-9 + delay / 2, PHASE1 + delay / 2),
               "v(outp)": common + output / 2, "v(outn)": common - output / 2}
    for plus, minus in (("v(xfilt.v1p)", "v(xfilt.v1n)"), ("v(xfilt.xsec2.v2p)", "v(xfilt.xsec2.v2n)")):
        vectors[plus], vectors[minus] = common + 0.01, common - 0.01
    folder.mkdir(parents=True, exist_ok=True)
    write_raw(folder / "filter.raw", time, vectors)
    return folder


@pytest.mark.parametrize("gain", [0.35, 0.7])
def test_transistor_gain_and_phase_lengths_of_a_known_run(tmp_path, gain):
    found, startup, phases = bench.transistor_gain(filter_run(tmp_path, gain), VDD)
    assert found == pytest.approx(gain, rel=1e-4)
    assert startup == pytest.approx(1e-6 * math.log(0.2 / 5e-3), abs=0.6e-6)
    # unequal phases, each in its own place
    assert phases == pytest.approx([PHASE1, PHASE2], abs=0.05e-9)


def test_transistor_gain_refuses_phases_far_apart(tmp_path):
    with pytest.raises(model.ModelError, match="phi1 does not fall within"):
        bench.transistor_gain(filter_run(tmp_path, 0.7, delay=20e-9), VDD)


def test_transistor_gain_refuses_a_short_run(tmp_path):
    with pytest.raises(measure.MeasureError, match="runs past its end"):
        bench.transistor_gain(filter_run(tmp_path, 0.7, stop=16e-6), VDD)


def test_phase_length_refuses_too_few_phases(tmp_path):
    folder = filter_run(tmp_path, 0.7)
    run = filterrun.read(folder / "filter.raw", VDD, bench.PHASES, final_period=1e-5)
    run.startup = run.time[-1] - 1.2e-6
    with pytest.raises(model.ModelError, match="whole phases after start-up"):
        bench.phase_length(run, "v(xfilt.phi1)", VDD)


@pytest.mark.parametrize("change", ["truncated", "garbled"])
def test_transistor_gain_refuses_a_bad_raw_file(tmp_path, change):
    folder = filter_run(tmp_path, 0.7)
    path = folder / "filter.raw"
    data = path.read_bytes()
    if change == "truncated":
        path.write_bytes(data[:len(data) // 2])
    else:
        path.write_bytes(data.replace(b"No. Variables: 10", b"No. Variables: 1x"))
    with pytest.raises(measure.MeasureError, match="filter.raw"):
        bench.transistor_gain(folder, VDD)


# the netlists against the derived prototype, the command of the capacitor fault

def test_prototype_check_passes_on_the_netlists(tmp_path, binary):
    lines, agree = model.check_prototype(tmp_path, ROOT / "spice", binary)
    assert agree, lines
    assert any(line.startswith("group delay variation to 80 kHz: model 0.40") for line in lines)


def test_prototype_check_fails_on_the_capacitor_fault(tmp_path, binary):
    spice = tmp_path / "spice"
    shutil.copytree(ROOT / "spice", spice)
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/biquad_capacitor.patch")], cwd=tmp_path,
                   check=True, capture_output=True)
    lines, agree = model.check_prototype(tmp_path / "run", spice, binary)
    assert not agree
    moved = next(line for line in lines if line.startswith("group delay variation"))
    assert float(moved.split("model ")[1].split(" us")[0]) > 5


def test_prototype_command_exit_status(tmp_path, monkeypatch, capsys):
    lines = ["group delay variation to 80 kHz: model 10.111 us, prototype 0.401 us"]
    monkeypatch.setattr(model, "check_prototype", lambda folder: (lines, False))
    assert model.main(["check", str(tmp_path)]) == 1
    assert "away from the derived prototype (group delay variation to 80 kHz: model 10.111 us" in capsys.readouterr().out
    monkeypatch.setattr(model, "check_prototype", lambda folder: (lines, True))
    assert model.main(["check", str(tmp_path)]) == 0
    assert model.main(["check"]) == 2
