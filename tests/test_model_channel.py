import math
from pathlib import Path

import numpy
import pytest

from channel import stripline
from model import channel, margin
from model.jitter import TransmitJitter
from model.lane import LaneModel
from santilo import measure
from santilo.ngspice import read_table, run

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "channel" / "stripline.spice"
VDD = 1.8
UI = 625e-12
LADDER_TOP = 50e9  # ac run of the ladder, and the band both sides are compared in


# LADDER IN THE LANE'S TERMINATIONS
def lane_ends(suffix, driven):
    """One copy of the coupled ladder with the lane testbench's ends; the driven end gets a unit ac source."""
    nodes = {name: f"{name}{suffix}" for name in ("an", "vn", "bn", "af", "vf", "bf")}
    sources = {"an": "a_near", "vn": "victim_near", "bf": "b_far"}
    cards = []
    for node, port in sources.items():
        if port == driven:
            cards += [f"V{node}{suffix} e{node}{suffix} 0 dc 0 ac 1",
                      f"R{node}{suffix} e{node}{suffix} {nodes[node]} 50"]
        else:
            cards.append(f"R{node}{suffix} {nodes[node]} 0 50")
    for node in ("vn", "vf", "af", "bn"):
        cards.append(f"C{node}{suffix} {nodes[node]} 0 {channel.PAD_F:g}")
    cards.append(f"Xchannel{suffix} {' '.join(nodes.values())} 0 channel_coupled")
    return cards


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    """Transfer functions from each driven end to the victim's receiver pad, ngspice ac of the ladder."""
    folder = tmp_path_factory.mktemp("ladder")
    frequency = channel.record_frequencies()
    points = int(numpy.searchsorted(frequency, LADDER_TOP)) + 1
    body = lane_ends("", "victim_near") + lane_ends("2", "a_near") + lane_ends("3", "b_far")
    columns = ["frequency"]
    control = [f"ac lin {points} 0 {frequency[points - 1]:.6g}"]
    for name, node in (("victim", "vf"), ("far_end", "vf2"), ("near_end", "vf3")):
        control += [f"let {name}_real = real(v({node}))", f"let {name}_imaginary = imag(v({node}))"]
        columns += [f"{name}_real", f"{name}_imaginary"]
    deck = "\n".join(["* lane ends of the coupled ladder", f".include {SPICE}", *body, ".control", "set wr_singlescale",
                      "set wr_vecnames", *control, f"wrdata ladder.txt {' '.join(columns[1:])}", ".endc", ".end", ""])
    run(deck, folder, "ladder", minutes=2)
    table = read_table(folder / "ladder.txt", columns)
    responses = {name: table[f"{name}_real"] + 1j * table[f"{name}_imaginary"]
                 for name in ("victim", "far_end", "near_end")}
    return table["frequency"], responses


@pytest.fixture(scope="module")
def model():
    return channel.step_responses()


def model_in_band(frequency, ramps):
    """The continuous line's responses cut at the ladder's top frequency, as the ladder's are."""
    _, own = channel.end_voltages(frequency, ("near", channel.VICTIM))
    _, from_a = channel.end_voltages(frequency, ("near", channel.A))
    _, from_b = channel.end_voltages(frequency, ("far", channel.B))
    transfers = {"victim": own[:, 1], "far_end": from_a[:, 1], "near_end": from_b[:, 1]}
    return {name: channel.step_response(frequency, transfers[name], ramps[name])[1] for name in transfers}


def both_steps(ladder):
    """Step responses of the ladder and of the continuous line, both cut at the ladder's top frequency."""
    frequency, responses = ladder
    ramps = {"victim": channel.DRIVER_EDGE_S / channel.LINEAR_20_80, "far_end": channel.AGGRESSOR_RAMP_S,
             "near_end": channel.AGGRESSOR_RAMP_S}
    steps = {name: channel.step_response(frequency, responses[name], ramps[name]) for name in ramps}
    time = steps["victim"][0]
    return time, {name: step for name, (_, step) in steps.items()}, model_in_band(frequency, ramps)


# STEP RESPONSES AGAINST THE LADDER
def test_victim_step_matches_the_ladder(ladder, model):
    time, ladder_steps, model_steps = both_steps(ladder)
    simulated, computed = ladder_steps["victim"], model_steps["victim"]

    # The ladder's six lumped sections add about 4 ps to the 50 % delay of the continuous line.
    flight = stripline.DELAY * stripline.LENGTH
    delay = channel.crossing_time(time, computed, 0.5)
    assert channel.crossing_time(time, simulated, 0.5) == pytest.approx(delay, abs=6e-12)
    assert flight + 30e-12 < delay < flight + 100e-12
    settled = numpy.interp(5e-9, time, simulated)
    assert numpy.interp(5e-9, time, computed) == pytest.approx(settled, rel=0.01)
    assert settled == pytest.approx(1.0, rel=0.01)
    assert numpy.max(numpy.abs(simulated - computed)) < 0.04

    # the whole band: the cut at the ladder's top moves the response by well under a picosecond
    assert channel.crossing_time(model.time, model.victim, 0.5) == pytest.approx(delay, abs=1e-12)
    assert model.victim[-1] == pytest.approx(1.0, abs=1e-4)


def test_crosstalk_matches_the_ladder(ladder, model):
    time, simulated, computed = both_steps(ladder)
    flight = stripline.DELAY * stripline.LENGTH
    for name in ("far_end", "near_end"):
        ladder_step, model_step = simulated[name], computed[name]
        window = (time > 0) & (time < 3e-9)
        area = numpy.sum(model_step[window]) * channel.STEP_S
        assert area > 10e-12, name
        assert numpy.sum(ladder_step[window]) * channel.STEP_S == pytest.approx(area, rel=0.1), name

        # The ladder's lumped coupling rings about its plateau, so its peak sits up to 30 % higher.
        peak = numpy.max(model_step)
        assert 0.025 < peak < 0.05, name
        assert peak < numpy.max(ladder_step) < 1.35 * peak, name
        assert numpy.min(model_step) > -0.05 * peak and numpy.min(ladder_step) > -0.05 * peak, name

    # A's far-end crosstalk arrives with the victim's flight, B's near-end crosstalk at once
    assert channel.crossing_time(time, computed["far_end"], 0.01) == pytest.approx(flight, abs=20e-12)
    assert channel.crossing_time(time, simulated["far_end"], 0.01) == pytest.approx(flight, abs=20e-12)
    for steps in (computed, simulated):
        assert channel.crossing_time(time, steps["near_end"], 0.01) < 15e-12
        plateau = (time > 120e-12) & (time < 300e-12)
        assert numpy.mean(steps["near_end"][plateau]) == pytest.approx(0.033, rel=0.1)
    assert numpy.max(numpy.abs(model.far_end - numpy.interp(model.time, time, computed["far_end"]))) < 2e-3


# LOSS AND THE SOLVER
def test_insertion_loss_at_800_mhz():
    assert channel.insertion_loss_db(800e6)[0] == pytest.approx(4.0, abs=0.2)
    frequency = numpy.linspace(100e6, 4e9, 40)
    loss = channel.insertion_loss_db(frequency)
    assert numpy.all(numpy.diff(loss) > 0)
    ladder = -20 * numpy.log10(numpy.abs(stripline.transmission(frequency, stripline.fit_skin())))
    assert numpy.max(numpy.abs(loss - ladder)) < 0.3


def test_lossless_uncoupled_line_is_a_pure_delay(monkeypatch):
    monkeypatch.setattr(stripline, "DC_RESISTANCE", 0.0)
    monkeypatch.setattr(stripline, "LOSS_TANGENT", 0.0)
    monkeypatch.setattr(stripline, "COUPLING", 0.0)
    frequency = numpy.linspace(0, 5e9, 11)
    flight = stripline.DELAY * stripline.LENGTH
    matched = (channel.End(50.0, 0.0),) * 3
    near, far = channel.end_voltages(frequency, ("near", channel.VICTIM), matched, matched, skin=0.0)
    assert far[:, 1] == pytest.approx(0.5 * numpy.exp(-2j * math.pi * frequency * flight), abs=1e-9)
    assert near[:, 1] == pytest.approx(0.5 * numpy.ones(11), abs=1e-9)
    assert numpy.max(numpy.abs(far[:, [0, 2]])) < 1e-9

    # open far end: the source match takes the reflection, so the far end sees the whole EMF one flight later
    opened = (channel.End(None, 0.0),) * 3
    _, far = channel.end_voltages(frequency, ("near", channel.VICTIM), matched, opened, skin=0.0)
    assert far[:, 1] == pytest.approx(numpy.exp(-2j * math.pi * frequency * flight), abs=1e-9)

    # driven from the far end, the wave reaches the near end
    near, _ = channel.end_voltages(frequency, ("far", channel.B), matched, matched, skin=0.0)
    assert near[:, 2] == pytest.approx(0.5 * numpy.exp(-2j * math.pi * frequency * flight), abs=1e-9)


def test_open_receiver_settles_at_the_emf():
    _, far = channel.end_voltages(numpy.array([0.0]), ("near", channel.VICTIM))
    assert far[0, 1] == pytest.approx(1.0, abs=1e-9)
    _, far = channel.end_voltages(numpy.array([0.0]), ("near", channel.VICTIM), far=(channel.End(50.0, 0.0),) * 3)
    expected = 50 / (100 + stripline.DC_RESISTANCE * stripline.LENGTH)
    assert far[0, 1].real == pytest.approx(expected, rel=1e-6)


def test_step_from_a_known_pole():
    frequency = channel.record_frequencies()
    tau, ramp = 100e-12, 40e-12
    time, step = channel.step_response(frequency, 1 / (1 + 2j * math.pi * frequency * tau), ramp)

    # a linear ramp from -ramp/2 to ramp/2 through a single pole
    start = numpy.clip(time + ramp / 2, 0, None)
    end = numpy.clip(time - ramp / 2, 0, None)
    expected = (start - end - tau * (numpy.exp(-end / tau) - numpy.exp(-start / tau))) / ramp
    assert numpy.max(numpy.abs(step - expected)) < 1e-3
    assert numpy.interp(ramp / 2 + tau, time, step) == pytest.approx(1 - (math.exp(0.4) - 1) / 0.4 * math.exp(-1.4),
                                                                      abs=1e-3)


# SUPERPOSITION
def test_transitions_and_their_jitter():
    launches, sizes = channel.transitions([0, 1, 1, 0, 1], ui_s=UI)
    assert launches == pytest.approx([UI, 3 * UI, 4 * UI])
    assert list(sizes) == [1, -1, 1]
    launches, _ = channel.transitions([0, 1, 1, 0, 1], duty_s=10e-12, ui_s=UI)
    assert launches == pytest.approx([UI + 5e-12, 3 * UI - 5e-12, 4 * UI + 5e-12])
    bits = [index % 2 for index in range(20001)]
    launches, _ = channel.transitions(bits, jitter_rms_s=5e-12, seed=3, ui_s=UI)
    jitter = launches - UI * numpy.arange(1, 20001)
    assert numpy.std(jitter) == pytest.approx(5e-12, rel=0.03)
    assert abs(numpy.mean(jitter)) < 0.2e-12
    again, _ = channel.transitions(bits, jitter_rms_s=5e-12, seed=3, ui_s=UI)
    assert numpy.array_equal(launches, again)


def test_waveform_is_the_sum_of_steps(model):
    time = numpy.arange(0, 8e-9, 1e-12)
    single = channel.slicer_input(time, numpy.array([0, 1, 1, 1]), model, VDD, ui_s=UI)
    assert single == pytest.approx(VDD * numpy.interp(time - UI, model.time, model.victim), abs=1e-12)
    pulse = channel.slicer_input(time, numpy.array([1, 0, 1, 1]), model, VDD, ui_s=UI)
    expected = VDD * (1 - numpy.interp(time - UI, model.time, model.victim)
                      + numpy.interp(time - 2 * UI, model.time, model.victim))
    assert pulse == pytest.approx(expected, abs=1e-12)

    # a quiet victim sees only the aggressors' crosstalk, of A's far end plus B's near end
    quiet = channel.slicer_input(time, numpy.zeros(4, dtype=int), model, VDD, numpy.array([0, 1, 1, 1]),
                                 numpy.array([0, 0, 1, 1]), ui_s=UI)
    expected = VDD * (numpy.interp(time - UI, model.time, model.far_end)
                      + numpy.interp(time - 2 * UI, model.time, model.near_end))
    assert quiet == pytest.approx(expected, abs=1e-12)
    assert numpy.max(quiet) > 0.04 * VDD


def prbs_patterns(count):
    return [numpy.array(measure.prbs7(count, seed)) for seed in (0x7F, 0x35, 0x5A)]


def test_eye_at_the_slicer_input(model):
    count = 300
    victim, first, second = prbs_patterns(count)
    time = numpy.arange(0, count * UI, 1e-12)
    widths = {}
    for name, aggressors in (("alone", (None, None)), ("both", (first, second))):
        values = channel.slicer_input(time, victim, model, VDD, *aggressors, ui_s=UI)
        widths[name] = margin.eye_width_ui(time, values, VDD / 2, 20 * UI, count * UI, ui_s=UI).width_ui
    values = channel.slicer_input(time, victim, model, VDD, first, second, jitter_rms_s=4e-12, ui_s=UI)
    widths["jitter"] = margin.eye_width_ui(time, values, VDD / 2, 20 * UI, count * UI, ui_s=UI).width_ui

    # ISI alone closes a few picoseconds; the crosstalk of A and B takes about 15 more
    assert 0.99 < widths["alone"] < 1.0
    assert 0.95 < widths["both"] < widths["alone"] - 0.01
    assert widths["jitter"] < widths["both"] - 0.01


# TIMING MARGIN
def test_margin_of_a_known_waveform():
    # a triangle wave crossing its mid level at 100, 700, 1300 ... ps: every crossing known exactly
    time = numpy.arange(0, 20e-9, 1e-12)
    phase = (time + 200e-12) % 1.2e-9
    values = numpy.where(phase < 0.6e-9, phase, 1.2e-9 - phase) / 0.6e-9
    crossings = measure.crossings(time, values, 0.5)
    assert crossings[:3] == pytest.approx([100e-12, 700e-12, 1300e-12], abs=1e-15)
    edges = [numpy.array([1000e-12, 3400e-12]), numpy.array([1750e-12]), numpy.array([2560e-12]),
             numpy.array([4000e-12, 5450e-12])]
    result = margin.waveform_margin(time, values, 0.5, edges, ui_s=UI)
    # early and late: slicer 0 300 and 300 twice, slicer 1 450 and 150, slicer 2 60 and 540, slicer 3 300 and
    # 300, then 550 and 50
    assert result.early_s == pytest.approx(60e-12, abs=1e-15) and result.early_slicer == 2
    assert result.late_s == pytest.approx(50e-12, abs=1e-15) and result.late_slicer == 3
    assert result.smallest_s == pytest.approx(50e-12, abs=1e-15)
    assert result.smallest_ui == pytest.approx(50 / 625) and result.early_ui == pytest.approx(60 / 625)


def test_margin_picks_the_worst_slicer_in_both_orders():
    crossings = numpy.arange(1, 40) * UI
    for order in (1, -1):
        offsets = [0.30, 0.45, 0.20, 0.40][::order]
        edges = [(numpy.arange(2, 30, 4) + offset) * UI for offset in offsets]
        result = margin.timing_margin(crossings, edges, ui_s=UI)
        worst_early = int(numpy.argmin(offsets))
        worst_late = int(numpy.argmax(offsets))
        assert result.early_slicer == worst_early and result.early_ui == pytest.approx(min(offsets))
        assert result.late_slicer == worst_late and result.late_ui == pytest.approx(1 - max(offsets))
        assert result.smallest_ui == pytest.approx(min(min(offsets), 1 - max(offsets)))

    # an edge exactly on a crossing has no early margin left
    edges = margin.quarter_rate_edges(2 * UI, 5, ui_s=UI)
    assert margin.timing_margin(crossings, edges, ui_s=UI).early_s == pytest.approx(0.0)


def test_margin_at_the_eye_centre_of_the_channel(model):
    count = 300
    victim, first, second = prbs_patterns(count)
    time = numpy.arange(0, count * UI, 1e-12)
    values = channel.slicer_input(time, victim, model, VDD, first, second, ui_s=UI)
    eye = margin.eye_width_ui(time, values, VDD / 2, 20 * UI, count * UI, ui_s=UI)
    edges = margin.quarter_rate_edges(20 * UI + eye.centre, 65, ui_s=UI)
    result = margin.waveform_margin(time, values, VDD / 2, edges, ui_s=UI)

    # sampled at the eye centre, the two sides add up to the eye and split it about evenly
    assert result.early_ui + result.late_ui == pytest.approx(eye.width_ui, abs=0.01)
    assert result.early_ui == pytest.approx(result.late_ui, abs=0.02)


def test_missing_or_garbled_input_fails(model):
    crossings = numpy.arange(1, 10) * UI
    edges = margin.quarter_rate_edges(1.5 * UI, 2, ui_s=UI)
    with pytest.raises(measure.MeasurementError):
        margin.timing_margin(crossings, edges[:3])
    with pytest.raises(measure.MeasurementError):
        margin.timing_margin(crossings[::-1], edges)
    with pytest.raises(measure.MeasurementError):
        margin.timing_margin(numpy.append(crossings, numpy.nan), edges)
    with pytest.raises(measure.MeasurementError):
        margin.timing_margin([], edges)
    with pytest.raises(measure.MeasurementError):
        margin.timing_margin(crossings, margin.quarter_rate_edges(0.5 * UI, 2, ui_s=UI))
    with pytest.raises(measure.MeasurementError):
        margin.waveform_margin([0, 1e-9], [0, float("nan")], 0.5, edges)
    with pytest.raises(ValueError):
        channel.transitions([0, 2, 1])
    with pytest.raises(ValueError):
        channel.transitions([0, 1, 0], jitter_rms_s=-1e-12)
    with pytest.raises(ValueError):
        channel.step_response(numpy.linspace(0, 1e9, 11), numpy.ones(11), 50e-12)
    with pytest.raises(ValueError):
        channel.step_responses(record_s=1e-9)
    with pytest.raises(ValueError):
        channel.end_voltages(numpy.array([1e9]), ("far", channel.VICTIM))
    crossings_object = channel.ChannelCrossings(model, VDD)
    with pytest.raises(ValueError):
        crossings_object.crossing_s(0.0, 0, 1, None)
    with pytest.raises(ValueError):
        crossings_object.crossing_s(0.0, 0, 1, None, index=20, history=[0] * 16)


# CROSSINGS FOR THE LANE MODEL
def test_crossings_follow_the_superposed_waveform(model):
    count = 200
    victim, first, second = prbs_patterns(count)
    time = numpy.arange(0, count * UI, 1e-12)
    values = channel.slicer_input(time, victim, model, VDD, first, second, ui_s=UI)
    crossings = measure.crossings(time, values, VDD / 2)
    placed = channel.ChannelCrossings(model, VDD, measure.prbs7(127, 0x35), measure.prbs7(127, 0x5A), ui_s=UI)
    for index in range(40, count):
        if victim[index] != victim[index - 1]:
            expected = crossings[numpy.argmin(numpy.abs(crossings - index * UI - placed.delay_s))]
            found = index * UI + placed.crossing_from_history(index, victim[index - 15:index + 1])
            assert found == pytest.approx(expected, abs=0.5e-12)

    # centred on the eye: the earliest and latest crossings sit equally about the boundary
    offsets = [placed.crossing_from_history(index, victim[index - 15:index + 1], jitter=False) - placed.reference_s
               for index in range(40, count) if victim[index] != victim[index - 1]]
    assert max(offsets) + min(offsets) == pytest.approx(0.0, abs=1e-12)
    assert 3e-12 < max(offsets) - min(offsets) < 0.05 * UI


def test_each_crossing_carries_its_own_jitter(model):
    victim, first, second = prbs_patterns(120)
    jitter = TransmitJitter("white", 5e-12, seed=2, ui_s=UI)
    jittered = channel.ChannelCrossings(model, VDD, first, second, jitter=jitter, ui_s=UI)
    moves = []
    for index in range(20, 120):
        if victim[index] != victim[index - 1]:
            history = victim[index - 15:index + 1]
            clean = jittered.crossing_from_history(index, history, jitter=False)
            move = jittered.crossing_from_history(index, history) - clean
            # Only this transition's own step moves with its jitter, not the others' tails under it.
            assert move == pytest.approx(jitter.at(index), rel=0.06, abs=0.3e-12)
            moves.append(move)

            # launched 37 slots later, it takes that slot's jitter
            later = jittered.crossing_from_history(index, history, slot=index + 37) - clean
            assert later == pytest.approx(jitter.at(index + 37), rel=0.06, abs=0.3e-12)
    assert 3e-12 < numpy.std(moves) < 7e-12


def test_common_jitter_moves_every_transition_alike(model):
    # A constant delay of every launch moves the victim's whole waveform, so without aggressors each crossing
    # moves by exactly that.
    victim, _, _ = prbs_patterns(80)
    clean = channel.ChannelCrossings(model, VDD, ui_s=UI)
    late = channel.ChannelCrossings(model, VDD, ui_s=UI,
                                    jitter=TransmitJitter("sine", 7e-12 / math.sqrt(2), 1.0, ui_s=UI))
    for index in range(20, 80):
        if victim[index] != victim[index - 1]:
            history = victim[index - 15:index + 1]
            move = late.crossing_from_history(index, history) - clean.crossing_from_history(index, history)
            assert move == pytest.approx(7e-12, abs=0.02e-12)


@pytest.fixture(scope="module")
def tt_table():
    from model.ring import RingTable
    return RingTable.from_csv(ROOT / "tests" / "cases" / "ring_table_tt_025C_1v80.csv")


def channel_lane(table, model, skew_ui, jitter_rms_s=0.0):
    crossings = channel.ChannelCrossings(model, VDD, measure.prbs7(127, 0x35), measure.prbs7(127, 0x5A),
                                         jitter=TransmitJitter("white", jitter_rms_s, seed=5))
    return LaneModel(table, skew_ui=skew_ui, word_parity=0, crossings=crossings)


def test_lane_model_reads_through_the_channel(tt_table, model):
    from test_model_lane import Link
    centre = Link(channel_lane(tt_table, model, 0.0)).run(120)
    later = Link(channel_lane(tt_table, model, 0.6)).run(120)
    assert len(centre.shifts(100, 900)) == 1
    assert later.shifts(100, 900) == [centre.shifts(100, 900)[0] + 1]

    # every crossing the lane drew lies within the channel's closure of its bit boundary
    lane = centre.lane
    for index, crossing in lane.crossing_cache.items():
        boundary = lane.data_start_s + (index - 0.5) * UI
        assert abs(crossing - boundary) < 0.05 * UI


def test_lane_model_at_the_boundary_sees_the_closure(tt_table, model):
    from test_model_lane import Link
    # Sampling on the boundary splits the bits between the two neighbours only where crossings spread.
    link = Link(channel_lane(tt_table, model, 0.5, jitter_rms_s=5e-12)).run(120)
    errors = [sum(link.received[i] != link.sent[i + shift] for i in range(100, 900)) for shift in (-16, -15)]
    assert min(errors) > 20


def random_words(count, seed=11):
    draw = numpy.random.default_rng(seed)
    return [list(draw.integers(0, 2, 8)) for _ in range(count)]


def test_margin_at_the_lane_models_sampling_instants(tt_table):
    # crossings exactly on the bit boundaries, ck0 0.2 UI after the eye centre
    for order in (1, -1):
        errors = [10e-12, -5e-12, 0.0, 3e-12][::order]
        offsets = [0.0, 0.0, 2e-12, 0.0][::order]
        lane = LaneModel(tt_table, skew_ui=0.2, closure_s=0.0, word_parity=0, spacing_errors_s=errors,
                         offsets_s=offsets)
        result = margin.lane_margin(lane, random_words(40), 10, 70)
        early = [0.7 * UI + error - offset for error, offset in zip(errors, offsets)]
        late = [0.3 * UI - error - offset for error, offset in zip(errors, offsets)]
        assert result.early_s == pytest.approx(min(early), abs=0.05e-12)
        assert result.late_s == pytest.approx(min(late), abs=0.05e-12)
        assert result.early_slicer == int(numpy.argmin(early)) and result.late_slicer == int(numpy.argmin(late))
        assert result.smallest_ui == pytest.approx(min(late) / UI, abs=1e-4)


def test_margin_of_the_lane_model_through_the_channel(tt_table, model):
    crossings = channel.ChannelCrossings(model, VDD, measure.prbs7(127, 0x35), measure.prbs7(127, 0x5A))
    lane = LaneModel(tt_table, skew_ui=0.0, word_parity=0, crossings=crossings)
    result = margin.lane_margin(lane, random_words(40), 10, 70)

    # at the eye centre each side is half the eye, which the channel closes by about 0.03 UI
    assert 0.47 < result.early_ui < 0.5 and 0.47 < result.late_ui < 0.5
    assert result.early_ui + result.late_ui > 0.95
