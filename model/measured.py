"""The lane model built on the model bench's measurements at a corner, its timing margin and a margin estimate at a
low error rate."""

import json
import math
from pathlib import Path
from typing import NamedTuple

from model import channel, margin
from model.lane import LATENCY_UI, WORD_S, LaneModel
from model.ring import UI_S, RingTable, band_scale
from model.sampling import TAPS
from santilo.measure import prbs7

PARAMETERS = "model_parameters.json"
TABLE = "ring_table.csv"
SCALARS = ("vdd", "clock_delay_s", "source_delay_s", "sampling_offset_s", "threshold_offset_s",
           "driver_edge_rise_s", "driver_edge_fall_s")

# pad_esd's 25 ohm series resistor into the slicer input node (10 fF of wire and four slicer gates, about 35 fF).
# Taken as a constant because it is under 0.002 UI.
PAD_TO_SLICER_S = 1e-12

SETTLE_CYCLES = 200  # ring periods after a code is set before the margin is read (500 ns, 20 of the slowest lag)
RATE = 1e-12
PATTERN_BITS = 127  # PRBS7
RETIMER_PERIODS = 3  # ring periods from ck0's decision of a word's first bit to the rx_clk200 rise presenting it


class ParameterError(ValueError):
    pass


def write_parameters(folder, parameters):
    path = Path(folder) / PARAMETERS
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    return path


def read(folder):
    """The ring table and the parameters that the model bench wrote in its run folder."""
    folder = Path(folder)
    path = folder / PARAMETERS
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    if not isinstance(parameters, dict):
        raise ParameterError(f"{path} holds no table of parameters")
    for name in SCALARS:
        value = parameters.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: {name} is missing or not a finite number")
    errors = parameters.get("spacing_errors_s")
    if (not isinstance(errors, list) or len(errors) != TAPS
            or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in errors)):
        raise ParameterError(f"{path}: spacing_errors_s must be {TAPS} finite numbers")
    if not 0 < parameters["clock_delay_s"] < 10e-9 or not 0 < parameters["vdd"] < 3:
        raise ParameterError(f"{path}: clock_delay_s or vdd out of range")
    if not parameters["driver_edge_rise_s"] > 0 or not parameters["driver_edge_fall_s"] > 0:
        raise ParameterError(f"{path}: driver edges must be positive")
    table = RingTable.from_csv(folder / TABLE)
    return table, parameters


# LANE 0, THE TRANSISTOR LANE

def transistor_skew_ui(parameters):
    """Skew of the transistor lane in the model's terms, from the measured delays.

    The clock lane and the data lane leave through identical mux4 cells, drivers and lines, and the clock's data
    1100 puts its rising edge in window 0, where bit 0 of each data word half leaves. So bit k of the line crosses
    the receiver pad k UI after the clock pad's rise of the same period, and its eye centre reaches the slicer
    input PAD_TO_SLICER_S and half a UI later. ck0 at code 32 samples clock_delay_s after the clock pad's rise
    (pad to clock pin plus the slicer's own sampling offset, less the ring's phase, averaged as the model
    averages it). The lane model puts the eye centre of bit k at (k + LATENCY_UI) UI + clock_delay_s - skew UI,
    so skew = LATENCY_UI + (clock_delay_s - PAD_TO_SLICER_S) / UI - 1/2, whole UI included, so that the model's
    bits carry the lane's own latency.
    """
    return LATENCY_UI + (parameters["clock_delay_s"] - PAD_TO_SLICER_S) / UI_S - 0.5


def wrapped_ui(value):
    """value less the nearest whole number, -0.5 to 0.5."""
    return value - math.floor(value + 0.5)


def sampling_position_ui(skew_ui, phase_ui):
    """Distance of ck0's sampling instant after the nearest eye centre (UI, -0.5 to 0.5) at a code of that phase."""
    return wrapped_ui(skew_ui + phase_ui)


def lane_options(parameters):
    return dict(clock_delay_s=parameters["clock_delay_s"], spacing_errors_s=tuple(parameters["spacing_errors_s"]),
                offsets_s=(parameters["threshold_offset_s"],) * TAPS)


def responses(parameters):
    """The channel's step responses at the corner's driver edge; the slower, rising edge is taken for every
    transition, since the channel part has one edge."""
    return channel.step_responses(parameters["driver_edge_rise_s"])


def crossings(parameters, steps, jitter=None, lead=0):
    """Data crossings through the channel with both aggressors on the lane testbench's PRBS7, the victim's
    transitions moved by a TransmitJitter when one is given. With lead, each aggressor bit meets the victim bit
    lead places before it, as a transistor lane's transmit pad can show them."""
    if not isinstance(lead, int) or isinstance(lead, bool) or not 0 <= lead < PATTERN_BITS:
        raise ValueError(f"lead {lead!r} is not a bit count within the PRBS7 period")
    first, second = (prbs7(PATTERN_BITS, margin.SEEDS[name]) for name in ("aggressor_a", "aggressor_b"))
    return channel.ChannelCrossings(steps, parameters["vdd"], first[lead:] + first[:lead],
                                    second[lead:] + second[:lead], jitter=jitter)


def closure_s(found):
    """Spread of the jitter-free crossings of a PRBS7 record through the channel (one UI less the eye)."""
    bits = prbs7(127 + found.history_bits)
    offsets = []
    for index in range(found.history_bits - 1, len(bits)):
        history = bits[index - found.history_bits + 1:index + 1]
        if history[-1] != history[-2]:
            offsets.append(found.crossing_from_history(index, history, jitter=False))
    return max(offsets) - min(offsets)


def transistor_lane(table, parameters, found, seed=1, whole_ui=False, **options):
    """Lane 0 on the measured parameters. Its skew keeps only its fraction of a UI unless whole_ui is set: the
    logic's testbench hands a word to the lane models half a clk200 period after its launch and asks for the next
    rx_clk200 word a period ahead, so it needs the model's own launch to slicer latency, while the transistor
    lane's eye centre is only about 1.7 UI after its launch; the whole UI are absorbed by the alignment."""
    skew = transistor_skew_ui(parameters)
    return LaneModel(table, skew_ui=skew if whole_ui else wrapped_ui(skew), crossings=found, seed=seed,
                     **(lane_options(parameters) | options))


# MARGIN

def words(count, seed=margin.SEEDS["victim"]):
    bits = prbs7(8 * count, seed)
    return [bits[8 * word:8 * word + 8] for word in range(count)]


class Timing(NamedTuple):
    edges: list  # sampling instants, a list a slicer
    crossings: dict  # data crossing at the slicers by the index of the later bit
    data_start_s: float  # eye centre of bit 0
    margin: margin.Margin


def timing_at(table, parameters, found, band, code, cycles, clock_jitter=None, seed=1):
    """Sampling instants, crossings and timing margin of the transistor lane at a band and detune code over
    cycles ring periods after it has settled, at the model's own sampling instants."""
    lane = transistor_lane(table, parameters, found, seed=seed, clock_jitter=clock_jitter)
    lane.set_band(band, 0.0)
    lane.set_detune(code, 0.0)
    last = SETTLE_CYCLES + cycles
    edges, found_crossings = margin.lane_timing(lane, words(last // 2 + 2 * LATENCY_UI), SETTLE_CYCLES, last)
    return Timing(edges, found_crossings, lane.data_start_s, margin.slicer_timing_margin(lane, edges, found_crossings))


def margin_at(table, parameters, found, band, code, cycles, clock_jitter=None, seed=1):
    """Timing margin of the transistor lane at a band and detune code over cycles ring periods after it has
    settled, at the model's own sampling instants."""
    return timing_at(table, parameters, found, band, code, cycles, clock_jitter, seed).margin


def common_jitter_timing(table, parameters, steps, band, code, cycles, jitter, seed=1):
    """timing_at with one TransmitJitter on the data's transitions and on the forwarded clock's edges."""
    return timing_at(table, parameters, crossings(parameters, steps, jitter), band, code, cycles,
                     clock_jitter=jitter, seed=seed)


class Displacement(NamedTuple):
    rms_s: float  # crossing against the sampling edge that judges it
    sampling_rms_s: float  # the sampling edges alone
    mean_s: float
    pairs: int


def displacement(clean, jittered):
    """Relative displacement of each data crossing and the sampling edge that judges it, from a jitter-free
    Timing to a jittered one of the same lane, bits and periods.

    Every sampling instant is paired with the transitions at the two bit boundaries on either side of it, where
    there is one, since only these can reach it. The displacement is the crossing's move less the edge's, and
    the figures are root mean squares over every pair of the four slicers.
    """
    if len(clean.edges) != TAPS or len(jittered.edges) != TAPS or clean.data_start_s != jittered.data_start_s:
        raise ValueError("the two timings are not of one lane")
    if [len(own) for own in clean.edges] != [len(own) for own in jittered.edges] or not clean.edges[0]:
        raise ValueError("the two timings do not cover the same sampling instants")
    moves, edge_moves = [], []
    for tap in range(TAPS):
        for edge, moved in zip(clean.edges[tap], jittered.edges[tap]):
            edge_moves.append(moved - edge)
            centre = round((edge - clean.data_start_s) / UI_S)
            for later in (centre, centre + 1):
                if later in clean.crossings:
                    if later not in jittered.crossings:
                        raise ValueError(f"the jittered timing has no transition into bit {later}")
                    moves.append(jittered.crossings[later] - clean.crossings[later] - edge_moves[-1])
    if not moves:
        raise ValueError("no sampling instant has a transition beside it")
    return Displacement(math.sqrt(sum(move * move for move in moves) / len(moves)),
                        math.sqrt(sum(move * move for move in edge_moves) / len(edge_moves)),
                        sum(moves) / len(moves), len(moves))


def q_factor(rate=RATE):
    """Q at which a Gaussian's one-sided tail holds rate (7.03 at 1e-12)."""
    if not 0 < rate < 0.5:
        raise ValueError(f"rate {rate} must lie between 0 and 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > rate:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def margin_at_rate_s(deterministic_s, random_rms_s, rate=RATE):
    """Margin left at rate: the deterministic margin less Q(rate) times the rms of the random displacement
    between the data and its sampling edge, which is taken as Gaussian."""
    if not random_rms_s >= 0:
        raise ValueError(f"random jitter {random_rms_s} must not be negative")
    return deterministic_s - q_factor(rate) * random_rms_s


# LATENCY

def latency_bits(lane, source_delay_s, count=12):
    """Latency as the lane testbench counts it: the stream index of a received bit (8 per whole clk200 period of
    the transmit grid to its rx_clk200 rise, plus its place in the word) less the index of the bit sent.

    The model's time is the clock pad's, so the transmit grid lies source_delay_s earlier. The retimer takes a
    ring period's four bits on the next ck90 and loads a word on the ck90 where rx_clk200 falls, so the word
    that rx_clk200's rise in ring period c presents starts with the bit ck0 decided in period c - 3, one period
    earlier than the bits the lane model hands out with that edge.
    """
    for number, word in enumerate(words(count + 2 + 2 * LATENCY_UI)):
        lane.send(number * WORD_S, word)
    found = set()
    for index in range(count + 2):
        edge, _ = lane.next_word()
        if index < 2:
            continue
        sample = lane.ring_edge_s(lane.word_cycle - RETIMER_PERIODS) + lane.tap_delays_s[0]
        sent = round((sample - lane.data_start_s) / UI_S)
        received = 8 * math.floor((edge + source_delay_s) / WORD_S)
        found.add(received - sent)
    if len(found) != 1:
        raise ValueError(f"the latency moves between words: {sorted(found)}")
    return found.pop()


def settled_phase_ui(table, band, code):
    """Settled lag of ck0 at a band and detune code (UI against the mid code at the table's band)."""
    theta = table.theta(code, band_scale(band, table.band))
    if theta is None:
        raise ValueError(f"code {code} does not lock at band {band}")
    return table.tap.phase_ui(theta)
