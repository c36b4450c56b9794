import math
import pathlib
import shutil

import numpy as np
import pytest
from scipy import signal

from rampf import charge, icarus, loop, model, network, transfer
from rampf.model import Amplifier

CASES = pathlib.Path(__file__).parent / "cases"
RAW = CASES / "model_opamps"
ROOT = pathlib.Path(__file__).resolve().parent.parent

# the op-amps of model_opamps.sp
KNOWN = [Amplifier(a0=1500, gbw=12e6, offset1=0.8e-3, offset2=-0.5e-3),
         Amplifier(a0=3000, gbw=30e6, offset1=-0.3e-3, offset2=1.1e-3),
         Amplifier(a0=800, gbw=7e6, offset1=0.05e-3, offset2=0.2e-3)]

FINITE = Amplifier(a0=100.0, gbw=2e6)

# unequal phase lengths, so a model that swaps them differs
PHASES = (150e-9, 300e-9)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    # no verilator is a failure here, never a skip
    return model.build(tmp_path_factory.mktemp("verilator"))


def derived_capacitors():
    values = transfer.values(transfer.quantised_capacitors())
    netlist = model.netlist_capacitors(ROOT / "spice")
    return dict(values, sum1=netlist["sum1"], sum2=netlist["sum2"], sum3=netlist["sum3"])


def parameter_file(tmp_path, name, capacitors=None, **settings):
    path = tmp_path / f"{name}.params"
    capacitors = derived_capacitors() if capacitors is None else capacitors
    model.write_parameters(path, model.parameters(capacitors, **settings))
    return path


def netted(tmp_path, name, phases=PHASES, **settings):
    path = tmp_path / f"{name}.params"
    values = model.parameters(model.netlist_capacitors(ROOT / "spice"), **settings)
    values["phase1"], values["phase2"] = phases
    model.write_parameters(path, values)
    return path


# ideal op-amps against the derived transfer function

def test_ideal_model_tones_match_transfer_function(binary, tmp_path):
    params = parameter_file(tmp_path, "ideal")
    numerator, denominator = transfer.coefficients()
    for frequency, window in [(10e3, 200), (20e3, 100), (100e3, 20), (250e3, 8), (400e3, 5), (800e3, 5), (1e6, 4)]:
        phase = 90.0 if frequency == model.FS / 2 else 0.0
        gain = model.tone_gain(binary, params, tmp_path, frequency, 0.25, window, 400, phase)[0]
        expected = signal.freqz(numerator, denominator, worN=[frequency], fs=model.FS)[1][0]
        assert 20 * math.log10(abs(gain) / abs(expected)) == pytest.approx(0, abs=0.02), frequency
        assert np.angle(gain / expected) == pytest.approx(0, abs=1e-3), frequency


def test_ideal_model_group_delay_matches_transfer_function(binary, tmp_path):
    params = parameter_file(tmp_path, "ideal")
    response = model.impulse_response(binary, params, tmp_path)
    numerator, denominator = transfer.coefficients()
    freq = np.linspace(100.0, 200e3, 300)
    expected = signal.group_delay((numerator, denominator), w=freq, fs=model.FS)[1] / model.FS
    assert model.group_delay(response, freq) == pytest.approx(expected, abs=0.02e-6)
    summary = transfer.summary()
    assert model.delay_variation_us(response) == pytest.approx(summary["delay_variation_us"], abs=0.02)
    assert model.attenuation_db(response) == pytest.approx(summary["attenuation400_db"], abs=0.02)


# finite op-amps against a charge solution of the netlists

class FiniteGain:
    """Both networks as netted, both halves, with op-amps of finite A0 and GBW.

    Each phase is one linear solve over every node: charge is conserved on each
    summing and floating island, the output common mode is zero, and the differential
    output moves from its old value towards its static value F by 1 - exp(-2 pi GBW
    beta t). F is the output at which the islands, with their present charges and the
    other nodes where they end, would put exactly offset + F/A0 across the inputs.
    """

    def __init__(self, amplifiers, phases=PHASES, folder=ROOT / "spice"):
        self.solution = charge.filter_circuit(folder)
        self.circuit = self.solution.circuit
        self.amplifiers = amplifiers
        self.phases = phases

    def _groups(self, phase):
        topology = self.solution.phases[phase]
        roots = sorted(set(topology["root"].values()))
        return topology, roots

    def run(self, samples, chops):
        """Differential output at the end of each phi1; chops[k] is chop1 in period k, chops[0] for the first phi2."""
        capacitance = self.solution.capacitance
        plate = np.zeros(len(capacitance))
        outputs = {amp: 0.0 for amp in range(3)}
        read = []
        plate, outputs = self._phase(2, plate, 0.0, outputs, chops[0])
        for value, chop in zip(samples, chops[1:]):
            plate, outputs = self._phase(1, plate, value, outputs, chop)
            voltage = self.voltage
            read.append(voltage["outp"] - voltage["outn"])
            plate, outputs = self._phase(2, plate, value, outputs, chop)
        return np.array(read)

    def _phase(self, phase, plate, value, start, chop):
        topology, roots = self._groups(phase)
        capacitors = self.circuit.capacitors
        capacitance = self.solution.capacitance
        index = {root: k for k, root in enumerate(roots)}
        size = len(roots) + 3 * len(self.circuit.amplifiers)
        matrix = np.zeros((size, size))
        rhs = np.zeros(size)
        root = topology["root"]
        plus = [root[p] for p, _, _ in capacitors]
        minus = [root[m] for _, m, _ in capacitors]
        fixed = {r: share * value for r, share in topology["known"].items() if r not in topology["row"]}
        islands = set(topology["row"])
        row = 0

        # every group is driven, keeps its charge, or is an op-amp output
        for group in roots:
            k = index[group]
            if group in fixed:
                matrix[row, k] = 1.0
                rhs[row] = fixed[group]
                row += 1
            elif group in islands:
                for c, value_c in enumerate(capacitance):
                    for mine, other, sign in ((plus[c], minus[c], 1), (minus[c], plus[c], -1)):
                        if mine == group:
                            matrix[row, k] += value_c
                            matrix[row, index[other]] -= value_c
                            rhs[row] += sign * plate[c]
                row += 1

        for amp, (inp, inn, outp, outn) in enumerate(self.circuit.amplifiers):
            settings = self.amplifiers[amp]
            offset = settings.offset1 if chop else settings.offset2
            extra = len(roots) + 3 * amp
            final, virtual_p, virtual_n = extra, extra + 1, extra + 2
            groups = {"p": root[inp], "n": root[inn]}
            outputs = {"p": root[outp], "n": root[outn]}

            # output common mode
            matrix[row, index[outputs["p"]]] = 1.0
            matrix[row, index[outputs["n"]]] = 1.0
            row += 1

            # settling of the differential output, with beta from the island of inn
            total = sum(v for c, v in enumerate(capacitance) if groups["n"] in (plus[c], minus[c])
                        and plus[c] != minus[c])
            feedback = sum(v for c, v in enumerate(capacitance)
                           if {plus[c], minus[c]} == {groups["n"], outputs["p"]})
            length = self.phases[phase - 1]
            remainder = math.exp(-2 * math.pi * settings.gbw * feedback / total * length) if settings.gbw else 0.0
            matrix[row, index[outputs["p"]]] = 1.0
            matrix[row, index[outputs["n"]]] = -1.0
            matrix[row, final] = -(1 - remainder)
            rhs[row] = remainder * start[amp]
            row += 1

            # static value: each island's charge with the outputs at +-F/2 and its own voltage free
            for side, virtual in (("p", virtual_p), ("n", virtual_n)):
                group = groups[side]
                for c, value_c in enumerate(capacitance):
                    for mine, other, sign in ((plus[c], minus[c], 1), (minus[c], plus[c], -1)):
                        if mine != group or other == group:
                            continue
                        rhs[row] += sign * plate[c]
                        matrix[row, virtual] += value_c
                        if other == outputs["p"]:
                            matrix[row, final] -= value_c / 2
                        elif other == outputs["n"]:
                            matrix[row, final] += value_c / 2
                        else:
                            matrix[row, index[other]] -= value_c
                row += 1
            gain = settings.a0
            matrix[row, virtual_p] = 1.0
            matrix[row, virtual_n] = -1.0
            if gain:
                matrix[row, final] = -1.0 / gain
            rhs[row] = offset
            row += 1

        assert row == size
        solution = np.linalg.solve(matrix, rhs)
        voltage = {node: solution[index[group]] for node, group in root.items()}
        self.voltage = voltage
        new_plate = capacitance * np.array([solution[index[p]] - solution[index[m]] for p, m in zip(plus, minus)])
        ends = {amp: voltage[amp_nodes[2]] - voltage[amp_nodes[3]] for amp, amp_nodes in enumerate(self.circuit.amplifiers)}
        return new_plate, ends


def chop_sequence(count):
    # chop1 is high in the phi2 after reset, then low in the first sampled period
    return [True] + [bool(k % 2) for k in range(count)]


def stimulus(count):
    generator = np.random.default_rng(7)
    return 0.2 * generator.standard_normal(count)


def test_finite_model_matches_charge_solution(binary, tmp_path):
    amplifiers = [FINITE] * 3
    params = netted(tmp_path, "finite", amplifiers=amplifiers)
    samples = stimulus(200)
    _, found = model.run(binary, params, tmp_path / "finite.txt", stimulus=samples)

    expected = FiniteGain(amplifiers).run(samples, chop_sequence(len(samples)))
    scale = np.max(abs(expected))
    assert found == pytest.approx(expected, abs=1e-9 * scale)

    # a factor of 2 in A0 or GBW, or the two phase lengths swapped, moves the output by far more
    # than the tolerance
    for changed in (Amplifier(a0=50.0, gbw=2e6), Amplifier(a0=100.0, gbw=1e6)):
        other = FiniteGain([changed] * 3).run(samples, chop_sequence(len(samples)))
        assert np.max(abs(other - found)) > 1e-3 * scale
    other = FiniteGain(amplifiers, PHASES[::-1]).run(samples, chop_sequence(len(samples)))
    assert np.max(abs(other - found)) > 1e-3 * scale


def test_finite_model_offsets_match_charge_solution(binary, tmp_path):
    amplifiers = [Amplifier(a0=100.0, gbw=2e6, offset1=1e-3, offset2=-0.4e-3),
                  Amplifier(a0=300.0, gbw=5e6, offset1=-2e-3, offset2=0.5e-3),
                  Amplifier(a0=80.0, gbw=3e6, offset1=0.3e-3, offset2=0.9e-3)]
    params = netted(tmp_path, "offsets", amplifiers=amplifiers)
    samples = stimulus(120)
    _, found = model.run(binary, params, tmp_path / "offsets.txt", stimulus=samples)
    expected = FiniteGain(amplifiers).run(samples, chop_sequence(len(samples)))
    assert found == pytest.approx(expected, abs=1e-12 + 1e-9 * np.max(abs(expected)))

    # the same run with the two chopper states swapped differs
    swapped = [Amplifier(a.a0, a.gbw, a.offset2, a.offset1) for a in amplifiers]
    other = FiniteGain(swapped).run(samples, chop_sequence(len(samples)))
    assert np.max(abs(other - found)) > 1e-5


def test_finite_gain_lowers_the_gain_at_one_hundred_khz(binary, tmp_path):
    ideal = abs(model.tone_gain(binary, parameter_file(tmp_path, "ideal"), tmp_path, 1e5, 0.25, 20, 400)[0])
    finite = abs(model.tone_gain(binary, parameter_file(tmp_path, "finite", amplifiers=[FINITE] * 3),
                                 tmp_path, 1e5, 0.25, 20, 400)[0])
    assert 20 * math.log10(finite / ideal) < -0.05


def held_response(freq, capacitors, holds):
    """scipy evaluation of the circuit with ideal op-amps whose outputs change by (1 + g) over each hold.

    The state is the three outputs at the end of phi2. A period holds them, samples the
    input at the end of phi1 and reads the output there, then updates them in phi2.
    """
    c = transfer.values(capacitors)
    h1, h2, h3 = (1 + g for g in holds)
    sum1, sum3 = c["int1"] + c["damp1"], c["int3"] + c["damp3"]
    second = [c["in2"] * h1 / c["int2"], h2, -c["fb2"] * h3 / c["int2"]]
    state = np.array([[c["int1"] * h1 / sum1, 0.0, 0.0],
                      second,
                      [c["cpl3"] / sum3 * second[0], c["cpl3"] / sum3 * second[1],
                       c["int3"] * h3 / sum3 + c["cpl3"] / sum3 * second[2]]])
    numerator, denominator = signal.ss2tf(state, [[c["in1"] / sum1], [0.0], [0.0]], [[0.0, 0.0, h3]], [[0.0]])
    return signal.freqz(numerator[0], denominator, worN=freq, fs=model.FS)[1]


def test_held_model_matches_state_space(binary, tmp_path):
    capacitors = derived_capacitors()
    freq = [20e3, 100e3, 400e3]

    # with no hold change the reference is the derived transfer function
    numerator, denominator = transfer.coefficients()
    assert held_response(freq, capacitors, (0, 0, 0)) == pytest.approx(
        signal.freqz(numerator, denominator, worN=freq, fs=model.FS)[1], rel=1e-9)

    holds = (0.01, -0.02, 0.015)
    amplifiers = [Amplifier(hold=hold) for hold in holds]
    params = parameter_file(tmp_path, "held", amplifiers=amplifiers)
    expected = held_response(freq, capacitors, holds)
    for frequency, window, reference in zip(freq, (100, 20, 5), expected):
        gain = model.tone_gain(binary, params, tmp_path, frequency, 0.25, window, 400)[0]
        assert 20 * math.log10(abs(gain) / abs(reference)) == pytest.approx(0, abs=0.002), frequency
        assert np.angle(gain / reference) == pytest.approx(0, abs=1e-3), frequency

    # a factor of 2 in one op-amp's hold change, or the two sections' changes swapped, shows at 100 kHz
    for changed in ((0.02, -0.02, 0.015), (0.01, 0.015, -0.02)):
        moved = abs(held_response([100e3], capacitors, changed)[0] / expected[1])
        assert abs(20 * math.log10(moved)) > 0.02, changed


def test_clipping_limits_the_output(binary, tmp_path):
    params = parameter_file(tmp_path, "clipped", swing=0.3)
    _, vout = model.run(binary, params, tmp_path / "clipped.txt", tone=(20e3, 0.6, 400))
    # the summing node keeps the excess charge, so the held output sits just inside the swing
    assert np.max(abs(vout)) <= 0.3
    assert np.max(abs(vout)) == pytest.approx(0.3, abs=1e-6)


def test_icarus_runs_the_model_as_verilator_does(binary, tmp_path):
    # the logic bench runs the model under Icarus
    amplifiers = [Amplifier(a0=100.0, gbw=2e6, offset1=1e-3, offset2=-0.4e-3)] * 3
    params = netted(tmp_path, "icarus", amplifiers=amplifiers)
    _, expected = model.run(binary, params, tmp_path / "verilator.txt", tone=(20e3, 0.25, 120))

    output = tmp_path / "icarus.txt"
    icarus.run(model.SOURCES, tmp_path / "bench.vvp", [f"+rampf_params={params}", f"+output={output}",
               "+tone_hz=20000.0", "+amplitude=0.25", "+samples=120"], top=model.TOP)
    found = np.loadtxt(output)[:, 1]
    assert found == pytest.approx(expected, abs=1e-12)


# parameter file

def test_capacitors_are_read_from_the_netlists():
    found = model.netlist_capacitors(ROOT / "spice")
    derived = transfer.values(transfer.quantised_capacitors())
    for name, value in derived.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name
    assert found["sum1"] == pytest.approx(25e-15 / transfer.unit_capacitance(), rel=1e-9)


def test_patched_netlist_moves_the_model(tmp_path):
    for name in ("rampf_integrator_network", "rampf_biquad_network", "rampf_summing_wire"):
        shutil.copy(ROOT / "spice" / f"{name}.spice", tmp_path)
    path = tmp_path / "rampf_biquad_network.spice"
    text = path.read_text()
    extra = "\n".join(f"xcint3p{k} sum3n out3p cap_cmim w=12.8u l=12.8u" for k in range(2, 11))
    path.write_text(text.replace("xcint3pf sum3n out3p", extra + "\nxcint3pf sum3n out3p", 1))
    base = model.netlist_capacitors(ROOT / "spice")
    patched = model.netlist_capacitors(tmp_path)
    assert patched["int3"] == pytest.approx(base["int3"] + 9, rel=1e-9)
    assert patched["int2"] == base["int2"]


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "holds 29 of the 30"),
    (lambda lines: lines + ["swing 1.0"], "swing is given twice"),
    (lambda lines: lines + ["gain 3.0"], "unknown name gain"),
    (lambda lines: lines[:3] + ["int1 abc"] + lines[4:], "not a name and a number"),
], ids=["missing", "twice", "unknown", "garbled"])
def test_model_refuses_a_bad_parameter_file(binary, tmp_path, change, message):
    path = parameter_file(tmp_path, "good")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(model.ModelError, match=message):
        model.run(binary, path, tmp_path / "out.txt", tone=(1e5, 0.1, 10))


def test_model_refuses_a_missing_parameter_file(binary, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open parameter file"):
        model.run(binary, tmp_path / "absent.params", tmp_path / "out.txt", tone=(1e5, 0.1, 10))


def test_parameters_refuse_a_value_that_is_not_finite(tmp_path):
    values = model.parameters(derived_capacitors(), amplifiers=[Amplifier(a0=math.inf)] * 3)
    with pytest.raises(model.ModelError, match="a1_a0"):
        model.write_parameters(tmp_path / "bad.params", values)


# op-amp figures from raw files

def test_amplifiers_read_known_values(capsys):
    found = model.read_amplifiers(RAW)
    printed = capsys.readouterr().out.splitlines()
    assert "a1_phi2_chop1_tail_margin_mv = -62.3" in printed
    assert "a1_phi2_chop2_tail_cascode_margin_mv = 196.0" in printed
    assert "a3_phi2_chop2_incm_mv = 0.000" in printed
    for amp, (got, known) in enumerate(zip(found, KNOWN), start=1):
        # A0 is read at 10 Hz, where the pole of the smallest GBW takes 1e-6 off
        assert got.a0 == pytest.approx(known.a0, rel=2e-6), amp
        assert got.gbw == pytest.approx(known.gbw, rel=1e-5), amp
        assert got.offset1 == pytest.approx(known.offset1, abs=1e-9), amp
        assert got.offset2 == pytest.approx(known.offset2, abs=1e-9), amp


def copy_raw(tmp_path, name, change):
    target = tmp_path / "run"
    shutil.copytree(RAW, target)
    path = target / name
    path.write_bytes(change(bytearray(path.read_bytes())))
    return target


def garble_values(data):
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start:start + 16] = b"\xff" * 16
    return data


@pytest.mark.parametrize("name, change, message", [
    ("a2_ac.raw", lambda d: d[:len(d) // 2], "unreadable raw file|points"),
    ("chop1_op.raw", lambda d: d[:-5], "unreadable raw file|not one finite value"),
    ("a3_ac.raw", lambda d: d.replace(b"No. Points", b"No. Pxxxxx"), "unreadable raw file"),
    ("chop2_op.raw", garble_values, "unreadable raw file|not one finite value|clocked value|not the levels"),
    ("a1_ac.raw", lambda d: b"", "unreadable raw file|no frequency axis"),
], ids=["ac-truncated", "op-truncated", "ac-header-garbled", "op-values-garbled", "empty"])
def test_amplifiers_refuse_truncated_or_garbled_raw(tmp_path, name, change, message):
    with pytest.raises(loop.LoopError, match=message):
        model.read_amplifiers(copy_raw(tmp_path, name, change))


def swap_choppers(data):
    return data.replace(b"v(chop1)", b"v(chopX)").replace(b"v(chop2)", b"v(chop1)").replace(b"v(chopX)", b"v(chop2)")


def test_amplifiers_refuse_a_wrong_frozen_chopper_state(tmp_path):
    with pytest.raises(loop.LoopError, match="p2c2: chop1 at 1.200 V, chop2 at 0.000 V, not the levels of p2c2"):
        model.read_amplifiers(copy_raw(tmp_path, "chop2_op.raw", swap_choppers))


def test_amplifiers_refuse_a_missing_raw(tmp_path):
    target = tmp_path / "run"
    shutil.copytree(RAW, target)
    (target / "chop2_op.raw").unlink()
    with pytest.raises(loop.LoopError, match="chop2_op.raw: no such raw file"):
        model.read_amplifiers(target)
