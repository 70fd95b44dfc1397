import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "channel"))

import stripline  # noqa: E402
from santilo.ngspice import SimulationError, read_table, run  # noqa: E402

SPICE = ROOT / "channel" / "stripline.spice"
FLIGHT = stripline.DELAY * stripline.LENGTH
TERMINATED = {"a_near": "an", "victim_near": "vn", "b_near": "bn", "a_far": "af", "victim_far": "vf", "b_far": "bf"}


# DECKS
def simulate(folder, name, body, control, columns, spice=SPICE):
    """Run one deck and read its wrdata table; the first column is the scale."""
    deck = "\n".join([f"* channel test {name}", f".include {spice}", body, ".control", "set wr_singlescale",
                      "set wr_vecnames", control, f"wrdata {name}.txt {' '.join(columns[1:])}", ".endc", ".end", ""])
    run(deck, folder, name, minutes=2)
    return read_table(Path(folder) / f"{name}.txt", columns)


def coupled_bench(driven, source, suffix=""):
    """Three coupled lines, every end in 50 ohm, one end driven through its own 50 ohm."""
    nodes = {port: node + suffix for port, node in TERMINATED.items()}
    cards = [source.format(node=f"drive{suffix}"), f"Rdrive{suffix} drive{suffix} {nodes[driven]} 50"]
    cards += [f"R{node} {node} 0 50" for port, node in nodes.items() if port != driven]
    cards.append(f"Xchannel{suffix} {' '.join(nodes.values())} 0 channel_coupled")
    return "\n".join(cards)


def clock_bench(source):
    return "\n".join([source.format(node="clock_drive"), "Rclock_drive clock_drive cn 50", "Rcf cf 0 50",
                      "Xclock cn cf 0 channel_clock"])


# MEASUREMENTS
def crossing(time, values, level):
    """First time the waveform rises through level, interpolated."""
    above = numpy.flatnonzero(values >= level)
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"waveform never rises through {level:g}")
    index = above[0]
    return time[index - 1] + (level - values[index - 1]) * (time[index] - time[index - 1]) / (values[index] - values[index - 1])


def trapezoid_spectrum(frequency, start, rise, width):
    """Fourier transform of a unit trapezoid with equal edges and width at half height."""
    centre = start + rise / 2 + width / 2
    return width * numpy.sinc(frequency * width) * numpy.sinc(frequency * rise) * numpy.exp(-2j * numpy.pi * frequency * centre)


def response_from_ac(frequency, response, spectrum, step):
    """Time response from a linear ac grid that starts at 0 Hz, padded to the time step asked for."""
    spacing = frequency[1] - frequency[0]
    if frequency[0] != 0 or not numpy.allclose(numpy.diff(frequency), spacing):
        raise ValueError("ac grid must be linear from 0 Hz")
    count = int(round(1 / (spacing * step)))
    values = numpy.fft.irfft(response * spectrum, count) / step
    return numpy.arange(count) * step, values


def coupled_lines(frequency, skin):
    """Voltages at every end of the continuous three-line RLGC, aggressor A driven at its near end."""
    coupling = stripline.COUPLING
    neighbours = numpy.array([[0, 1, 0], [1, 0, 1], [0, 1, 0]])
    inductance = stripline.INDUCTANCE * (numpy.eye(3) + coupling * neighbours)
    capacitance = stripline.CAPACITANCE * (numpy.eye(3) - coupling * neighbours)
    omega = 2 * numpy.pi * frequency
    series = (stripline.DC_RESISTANCE + skin * numpy.sqrt(frequency) * (1 + 1j)) * numpy.eye(3) + 1j * omega * inductance
    shunt = omega * capacitance * (1j + stripline.LOSS_TANGENT)
    zero = numpy.zeros((3, 3))
    exponent = -stripline.LENGTH * numpy.block([[zero, series], [shunt, zero]])
    roots, vectors = numpy.linalg.eig(exponent)
    chain = vectors @ numpy.diag(numpy.exp(roots)) @ numpy.linalg.inv(vectors)
    voltage, current = chain[:3], chain[3:]
    load = stripline.PORT * numpy.eye(3)
    source = numpy.array([1.0, 0, 0])
    near_current = numpy.linalg.solve(voltage[:, 3:] - voltage[:, :3] @ load - load @ (current[:, 3:] - current[:, :3] @ load),
                                      load @ current[:, :3] @ source - voltage[:, :3] @ source)
    near = source - load @ near_current
    return near, voltage[:, :3] @ near + voltage[:, 3:] @ near_current


def test_crossing_and_spectrum_known_answers():
    time = numpy.linspace(0, 1e-9, 101)
    assert crossing(time, time * 1e9, 0.25) == pytest.approx(0.25e-9)
    with pytest.raises(ValueError):
        crossing(time, -time, 0.5)

    frequency = numpy.arange(2001) * 25e6
    pole = 1 / (1 + 1j * frequency / 1e9)
    spectrum = trapezoid_spectrum(frequency, 1e-9, 20e-12, 625e-12)
    step = 1e-12
    time, values = response_from_ac(frequency, pole, spectrum, step)
    tau = 1 / (2 * numpy.pi * 1e9)
    end = 1e-9 + 20e-12 / 2 + 625e-12
    assert numpy.interp(end, time, values) == pytest.approx(1 - numpy.exp(-(end - 1e-9) / tau), abs=0.02)
    with pytest.raises(ValueError):
        response_from_ac(frequency[1:], pole[1:], spectrum[1:], step)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vf)\n0 1\n1e-12 nan x\n")
    with pytest.raises(SimulationError):
        read_table(garbled, ["time", "v(vf)"])


# GENERATED NETLIST
def test_generated_netlist_is_current(tmp_path):
    fresh = tmp_path / "stripline.spice"
    stripline.write_spice(fresh)
    assert SPICE.read_text() == fresh.read_text()
    assert SPICE.read_text().startswith("* Generated by channel/stripline.py and must not be edited by hand")
    assert ".subckt channel_coupled a_near victim_near b_near a_far victim_far b_far vss" in fresh.read_text()
    assert ".subckt channel_clock near far vss" in fresh.read_text()


# LOSS
def test_insertion_loss(tmp_path):
    body = coupled_bench("victim_near", "Vvictim {node} 0 dc 0 ac 1") + "\n" + clock_bench("Vclock {node} 0 dc 0 ac 1")
    control = "ac lin 81 0 4g\nlet victim = 2*mag(v(vf))\nlet clock = 2*mag(v(cf))"
    table = simulate(tmp_path, "loss", body, control, ["frequency", "victim", "clock"])
    frequency = table["frequency"]
    for name in ("victim", "clock"):
        loss = -20 * numpy.log10(table[name])
        assert numpy.interp(800e6, frequency, loss) == pytest.approx(4.0, abs=0.2), name
        assert numpy.all(numpy.diff(loss[1:]) > 0), name

    # Ladder against the continuous RLGC
    skin = stripline.fit_skin()
    band = (frequency >= 100e6) & (frequency <= 4e9)
    series = stripline.series_impedance(frequency[band], skin)
    shunt = stripline.shunt_admittance(frequency[band])
    propagation = numpy.sqrt(series * shunt) * stripline.LENGTH
    characteristic = numpy.sqrt(series / shunt)
    port = stripline.PORT
    continuous = 2 / (2 * numpy.cosh(propagation) + (characteristic / port + port / characteristic) * numpy.sinh(propagation))
    ladder = -20 * numpy.log10(table["clock"][band])
    assert numpy.max(numpy.abs(ladder + 20 * numpy.log10(numpy.abs(continuous)))) < 0.3


# IMPEDANCE AND DELAY
def low_loss_copy(folder, monkeypatch):
    """The same ladder with its loss taken nearly to zero."""
    monkeypatch.setattr(stripline, "DC_RESISTANCE", 1.0)
    monkeypatch.setattr(stripline, "LOSS_TANGENT", 1e-5)
    path = Path(folder) / "low_loss.spice"
    stripline.write_spice(path, skin=1e-5)
    return path


def tdr(folder, name, spice, edge):
    source = f"V{{name}} {{{{node}}}} 0 pulse(0 1 50p {edge:g} {edge:g} 5n 10n)"
    body = coupled_bench("victim_near", source.format(name="victim")) + "\n" + clock_bench(source.format(name="clock"))
    table = simulate(folder, name, body, "tran 0.5p 600p", ["time", "v(drive)", "v(vn)", "v(clock_drive)", "v(cn)"], spice)
    return table["time"], {near: stripline.PORT * table[near] / numpy.maximum(table[drive] - table[near], 1e-3)
                           for drive, near in (("v(drive)", "v(vn)"), ("v(clock_drive)", "v(cn)"))}


def test_impedance_by_tdr(tmp_path, monkeypatch):
    time, impedance = tdr(tmp_path, "tdr", SPICE, 5e-12)

    # The series resistance makes a lossy line's TDR ramp up from its launch, so the impedance is read on the
    # plateau after a 5 ps edge, before the first lumped section answers.
    echo = 50e-12 + (1 - stripline.LUMPED_SHARE) * FLIGHT / stripline.SEGMENTS
    plateau = (time > 57e-12) & (time < echo - 1e-12)
    assert plateau.sum() > 5
    for near, values in impedance.items():
        assert numpy.mean(values[plateau]) == pytest.approx(50, rel=0.05), near
        assert numpy.max(values[time > 300e-12]) > 70, near

    # Without the loss the whole round trip, lumped sections included, averages to sqrt(L/C). The 20 ps edge
    # still shows each lumped section as a bump of its L and a dip of its C, up to 20 % either way.
    time, impedance = tdr(tmp_path, "tdr_low_loss", low_loss_copy(tmp_path, monkeypatch), 20e-12)
    trip = (time > 75e-12) & (time < 50e-12 + 2 * FLIGHT - 20e-12)
    for near, values in impedance.items():
        assert numpy.mean(values[trip]) == pytest.approx(50, rel=0.05), near
        assert numpy.all(numpy.abs(values[trip] - 50) < 15), near


def test_delay(tmp_path):
    source = "V{name} {{node}} 0 pulse(0 1 100p 20p 20p 10n 20n)"
    body = coupled_bench("victim_near", source.format(name="victim")) + "\n" + clock_bench(source.format(name="clock"))
    table = simulate(tmp_path, "delay", body, "tran 1p 8n", ["time", "v(drive)", "v(vf)", "v(cf)"])
    time = table["time"]
    launch = crossing(time, table["v(drive)"], 0.5)
    for name in ("v(vf)", "v(cf)"):
        settled = table[name][-1]
        assert settled == pytest.approx(stripline.PORT / (2 * stripline.PORT + stripline.DC_RESISTANCE * stripline.LENGTH), rel=0.02)

        # Time of flight is read at 20 % of the settled level because the 50 % point also holds about 25 ps of
        # the line's RC settling.
        flight = crossing(time, table[name], 0.2 * settled) - launch
        assert flight == pytest.approx(FLIGHT, rel=0.1), name


# PULSE AGAINST AC
def test_pulse_matches_ac(tmp_path):
    rise, width, start = 20e-12, 625e-12, 1e-9
    source = f"Vvictim {{node}} 0 dc 0 ac 1 pulse(0 1 {start - rise / 2:g} {rise:g} {rise:g} {width - rise:g} 40n)"
    body = coupled_bench("victim_near", source)
    pulse = simulate(tmp_path, "pulse", body, "tran 1p 10n", ["time", "v(vf)"])
    spectrum = simulate(tmp_path, "spectrum", body, "ac lin 2001 0 50g\nlet real_part = real(v(vf))\nlet imaginary_part = imag(v(vf))",
                        ["frequency", "real_part", "imaginary_part"])
    frequency = spectrum["frequency"]
    response = spectrum["real_part"] + 1j * spectrum["imaginary_part"]
    time, expected = response_from_ac(frequency, response, trapezoid_spectrum(frequency, start - rise / 2, rise, width), 1e-12)
    simulated = numpy.interp(time, pulse["time"], pulse["v(vf)"])
    window = time < 10e-9

    # Peak within 2 % and 5 ps, whole response within 3 % of the peak
    peak = numpy.argmax(expected[window])
    assert expected[peak] > 0.25
    assert numpy.max(simulated[window]) == pytest.approx(expected[peak], rel=0.02)
    assert time[numpy.argmax(simulated[window])] == pytest.approx(time[peak], abs=5e-12)
    assert numpy.max(numpy.abs(simulated[window] - expected[window])) < 0.03 * expected[peak]


# CROSSTALK
def test_crosstalk_matches_coupled_lines(tmp_path):
    body = coupled_bench("a_near", "Va {node} 0 dc 0 ac 1")
    control = "ac lin 41 0 4g\nlet next = mag(v(vn))\nlet fext = mag(v(vf))\nlet through = mag(v(af))"
    table = simulate(tmp_path, "coupling", body, control, ["frequency", "next", "fext", "through"])
    skin = stripline.fit_skin()
    for frequency in (400e6, 800e6, 2e9):
        near, far = coupled_lines(frequency, skin)
        index = numpy.argmin(numpy.abs(table["frequency"] - frequency))
        assert table["next"][index] == pytest.approx(abs(near[1]), rel=0.15)
        assert table["fext"][index] == pytest.approx(abs(far[1]), rel=0.15)
        assert table["through"][index] == pytest.approx(abs(far[0]), rel=0.05)


def crosstalk_steps(folder, name, spice):
    """Aggressor B driven from its far end and, on a second copy, aggressor A from its near end."""
    source = "V{name} {{node}} 0 pulse(0 1 100p 60p 60p 5n 10n)"
    body = coupled_bench("b_far", source.format(name="b")) + "\n" + coupled_bench("a_near", source.format(name="a"), "2")
    return simulate(folder, name, body, "tran 1p 2n", ["time", "v(vf)", "v(vf2)"], spice)


def test_crosstalk_in_transient(tmp_path):
    table = crosstalk_steps(tmp_path, "crosstalk", SPICE)
    time, near_end, far_end = table["time"], table["v(vf)"], table["v(vf2)"]

    # NEXT of the counter-directional line is at most (kL + kC)/4 of the 0.5 V step, held for one round trip
    # and lowered by the loss.
    backward = 2 * stripline.COUPLING / 4 * 0.5
    peak = numpy.max(near_end)
    plateau = numpy.mean(near_end[(time > 130e-12) & (time < 100e-12 + 2 * FLIGHT)])
    assert 0.5 * backward < plateau < backward
    assert peak < 1.5 * backward
    assert numpy.min(near_end) > -0.1 * peak
    assert numpy.interp(130e-12 + FLIGHT, time, near_end) > 0.4 * peak
    assert numpy.max(numpy.abs(near_end[time > 130e-12 + 2 * FLIGHT + 300e-12])) < 0.15 * peak

    # The line loss makes the even and odd modes attenuate differently, so FEXT of the co-directional line
    # stays positive at about half of NEXT although kL equals kC. Inductive coupling alone would give about
    # kL/2 * flight * dV/dt of the opposite sign.
    inductive = stripline.COUPLING / 2 * FLIGHT * 0.5 / 60e-12
    assert numpy.max(numpy.abs(far_end[time < 100e-12 + FLIGHT * 0.9])) < 0.05 * peak
    assert 0 < numpy.max(far_end) < min(peak, 0.3 * inductive)


def test_far_end_crosstalk_cancels_on_a_low_loss_line(tmp_path, monkeypatch):
    table = crosstalk_steps(tmp_path, "low_loss", low_loss_copy(tmp_path, monkeypatch))
    time, near_end, far_end = table["time"], table["v(vf)"], table["v(vf2)"]
    plateau = numpy.mean(near_end[(time > 200e-12) & (time < 100e-12 + 2 * FLIGHT)])
    assert plateau == pytest.approx(2 * stripline.COUPLING / 4 * 0.5, rel=0.1)
    assert numpy.max(numpy.abs(far_end)) < 0.05 * plateau
