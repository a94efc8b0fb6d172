import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ragvane import clockpath
from ragvane.clockpath import (APERTURE, BITS, COUNT, FALLING, FIRST_FREF, FREF_EDGE, FREF_PERIOD, PROBE_CYCLES,
                               RETIMED, SETTLED, _allowed, buffer_figures, clock_start, counter_figures,
                               retimer_figures, targets)
from ragvane.waveform import MeasurementError

PS = 1e-12
STEP = 0.5 * PS
VDD = 1.2
PERIOD = 1 / clockpath.FREQUENCY

# rising ckv edges at PHASE + k * PERIOD, so every eighth one sits on a fref slot
PHASE = 0.125e-9
SLOT = round((FIRST_FREF - PHASE) / PERIOD)
SLOT_STRIDE = round(FREF_PERIOD / PERIOD)


def ramps(time, moves, first=0.0):
    """A trace that starts at first and moves linearly to each level over each (begin, end, level)."""
    times, levels = [time[0]], [first]
    for begin, end, level in sorted(moves):
        times += [begin, end]
        levels += [levels[-1], level]
    return np.interp(time, times, levels)


def pulse(time, begin, end, height, edge=20 * PS):
    return ramps(time, [(begin - edge / 2, begin + edge / 2, height), (end - edge / 2, end + edge / 2, 0.0)])


def bump(time, centre, half_width, height):
    return height * np.clip(1 - np.abs(time - centre) / half_width, 0, None)


def clock(cycles, duty=0.5, rise=20 * PS, fall=20 * PS):
    """Time, ckv and its ideal 50% points."""
    rising = PHASE + PERIOD * np.arange(cycles)
    falling = rising + duty * PERIOD
    time = np.arange(0, rising[-1] + 0.2e-9, STEP)
    moves = [(t - rise / 2, t + rise / 2, VDD) for t in rising] + [(t - fall / 2, t + fall / 2, 0.0) for t in falling]
    return time, ramps(time, moves), rising, falling


def counter_bits(time, rising, values, delay=60 * PS, ramp=40 * PS, late=None):
    """q0 to q4 holding values[k] after rising edge k, bit i of edge k moving late[(i, k)] later."""
    late = late or {}
    bits = []
    for i in range(BITS):
        moves = []
        for k in range(1, len(values)):
            if (values[k] >> i) & 1 != (values[k - 1] >> i) & 1:
                begin = rising[k] + delay + late.get((i, k), 0.0)
                moves.append((begin, begin + ramp, VDD * ((values[k] >> i) & 1)))
        bits.append(ramps(time, moves, VDD * ((values[0] >> i) & 1)))
    return bits


def up_count(cycles, first=5):
    return [(first + k) % 32 for k in range(cycles)]


# Buffer

def buffer_case(cycles=40, duty=0.45, rise=30 * PS, fall=50 * PS):
    time, ckv, rising, _ = clock(cycles, duty, rise, fall)
    stop = rising[-5] + 0.1e-9
    current = np.where((time > SETTLED) & (time < stop), -2.5e-3, -10e-3)
    return time, ckv, current, stop


def test_buffer_duty_rise_and_power_of_a_known_clock():
    time, ckv, current, stop = buffer_case()
    figures = buffer_figures(time, ckv, current, VDD, SETTLED, stop)
    assert figures["buffer_duty"] == pytest.approx(0.45, abs=1e-4)
    assert figures["ckv_rise_ps"] == pytest.approx(0.6 * 30, abs=0.05)
    assert figures["buffer_mw"] == pytest.approx(3.0, rel=1e-6)


def test_buffer_inverted_clock_swaps_duty_and_edge():
    time, ckv, current, stop = buffer_case()
    figures = buffer_figures(time, VDD - ckv, current, VDD, SETTLED, stop)
    assert figures["buffer_duty"] == pytest.approx(0.55, abs=1e-4)
    assert figures["ckv_rise_ps"] == pytest.approx(0.6 * 50, abs=0.05)


def test_buffer_needs_four_rising_edges_in_the_window():
    time, ckv, current, _ = buffer_case()
    first = PHASE + PERIOD * np.ceil((SETTLED - PHASE) / PERIOD)
    assert buffer_figures(time, ckv, current, VDD, SETTLED, first + 3.5 * PERIOD)["buffer_duty"] > 0
    with pytest.raises(MeasurementError, match="3 rising"):
        buffer_figures(time, ckv, current, VDD, SETTLED, first + 2.5 * PERIOD)
    with pytest.raises(MeasurementError, match="0 rising"):
        buffer_figures(time, ckv, current, VDD, time[-1], time[-1] + 1e-9)


def test_buffer_refuses_reversed_or_nan_current():
    time, ckv, current, stop = buffer_case()
    with pytest.raises(MeasurementError, match="sign"):
        buffer_figures(time, ckv, -current, VDD, SETTLED, stop)
    current[5000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        buffer_figures(time, ckv, current, VDD, SETTLED, stop)


def test_buffer_refuses_nan_ckv():
    time, ckv, current, stop = buffer_case()
    ckv[5000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        buffer_figures(time, ckv, current, VDD, SETTLED, stop)


def test_buffer_short_of_full_swing_has_no_rise_time():
    time, ckv, current, stop = buffer_case()
    with pytest.raises(MeasurementError, match="80%"):
        buffer_figures(time, 0.75 * ckv, current, VDD, SETTLED, stop)


# Counter

COUNTER_CYCLES = 42


def counter_case(**options):
    time, ckv, rising, _ = clock(COUNTER_CYCLES)
    return time, ckv, rising, counter_bits(time, rising, up_count(COUNTER_CYCLES), **options)


def measured_cycles(rising, start=SETTLED):
    """Global indices of the first and last cycles that counter_figures looks at."""
    first = int(np.searchsorted(rising, start, side="right"))
    return first, rising.size - 2


def test_counter_settle_and_margin_of_a_clean_count():
    time, ckv, _, bits = counter_case()
    figures = counter_figures(time, ckv, bits, VDD, SETTLED)
    assert figures["counter_settle_ps"] == pytest.approx(60 + 0.9 * 40, abs=1.0)
    assert figures["counter_margin_ps"] == pytest.approx(PERIOD / 2 / PS - 96, abs=1.0)
    assert figures["counter_errors"] == 0


@pytest.mark.parametrize("slow", [{0: 40, 4: 20}, {0: 20, 4: 40}, {3: 40}])
def test_counter_settle_is_the_slowest_bit(slow):
    time, ckv, rising, _ = clock(COUNTER_CYCLES)
    late = {(bit, k): extra * PS for bit, extra in slow.items() for k in range(COUNTER_CYCLES)}
    bits = counter_bits(time, rising, up_count(COUNTER_CYCLES), late=late)
    figures = counter_figures(time, ckv, bits, VDD, SETTLED)
    assert figures["counter_settle_ps"] == pytest.approx(96 + 40, abs=1.0)
    assert figures["counter_margin_ps"] == pytest.approx(PERIOD / 2 / PS - 136, abs=1.0)
    assert figures["counter_errors"] == 0


@pytest.mark.parametrize("which", [0, 1])
def test_counter_settle_is_the_slowest_cycle_first_or_last(which):
    time, ckv, rising, _ = clock(COUNTER_CYCLES)
    cycle = measured_cycles(rising)[which]
    bits = counter_bits(time, rising, up_count(COUNTER_CYCLES), late={(0, cycle): 30 * PS})
    assert counter_figures(time, ckv, bits, VDD, SETTLED)["counter_settle_ps"] == pytest.approx(126, abs=1.0)


def test_counter_counts_a_dip_on_a_held_bit_but_no_overshoot():
    time, ckv, rising, bits = counter_case()
    values = up_count(COUNTER_CYCLES)
    high = next(k for k in range(measured_cycles(rising)[0], COUNTER_CYCLES) if values[k] & 16 and values[k - 1] & 16)
    low = next(k for k in range(measured_cycles(rising)[0], COUNTER_CYCLES) if not values[k] & 8)

    # beyond the rails on both sides
    bits[4] = bits[4] + bump(time, rising[high] + 120 * PS, 20 * PS, 0.3 * VDD)
    bits[3] = bits[3] - bump(time, rising[low] + 120 * PS, 20 * PS, 0.3 * VDD)
    assert counter_figures(time, ckv, bits, VDD, SETTLED)["counter_settle_ps"] == pytest.approx(96, abs=1.0)

    # back inside by 0.3 vdd, so short of the band until 13.3 ps after the bump's peak
    bits[4] = bits[4] - 2 * bump(time, rising[high] + 120 * PS, 20 * PS, 0.3 * VDD)
    assert counter_figures(time, ckv, bits, VDD, SETTLED)["counter_settle_ps"] == pytest.approx(133.3, abs=1.0)
    bits[4] = bits[4] + bump(time, rising[high] + 120 * PS, 20 * PS, 0.3 * VDD)
    bits[3] = bits[3] + 2 * bump(time, rising[low] + 120 * PS, 20 * PS, 0.3 * VDD)
    assert counter_figures(time, ckv, bits, VDD, SETTLED)["counter_settle_ps"] == pytest.approx(133.3, abs=1.0)


def test_counter_slower_than_half_a_period_has_negative_margin():
    time, ckv, _, bits = counter_case(delay=170 * PS)
    figures = counter_figures(time, ckv, bits, VDD, SETTLED)
    assert figures["counter_margin_ps"] == pytest.approx(PERIOD / 2 / PS - 206, abs=1.0)
    assert figures["counter_errors"] == 0


def test_counter_moving_at_the_falling_edge_is_wrong_on_every_step():
    # bit 0 is halfway through its ramp exactly at the sample, so every word reads unknown
    time, ckv, rising, bits = counter_case(delay=PERIOD / 2 - 20 * PS)
    steps = COUNTER_CYCLES - measured_cycles(rising)[0] - 2
    assert counter_figures(time, ckv, bits, VDD, SETTLED)["counter_errors"] == steps


@pytest.mark.parametrize("values, errors", [
    (up_count(20) + [(v + 1) % 32 for v in up_count(COUNTER_CYCLES - 20, first=25)], 1),
    (up_count(20) + [(v - 1) % 32 for v in up_count(COUNTER_CYCLES - 20, first=25)], 1),
    (up_count(20) + [0] + up_count(COUNTER_CYCLES - 21, first=26), 2),
])
def test_counter_errors_of_a_skip_a_repeat_and_a_wrong_sample(values, errors):
    time, ckv, rising, _ = clock(COUNTER_CYCLES)
    bits = counter_bits(time, rising, values)
    assert counter_figures(time, ckv, bits, VDD, SETTLED)["counter_errors"] == errors


def test_counter_counting_down_is_wrong_on_every_step():
    time, ckv, rising, _ = clock(COUNTER_CYCLES)
    bits = counter_bits(time, rising, [(5 - k) % 32 for k in range(COUNTER_CYCLES)])
    steps = COUNTER_CYCLES - measured_cycles(rising)[0] - 2
    assert counter_figures(time, ckv, bits, VDD, SETTLED)["counter_errors"] == steps


def test_counter_needs_34_rising_edges():
    time, ckv, rising, bits = counter_case()
    assert counter_figures(time, ckv, bits, VDD, rising[-34] - PS)["counter_errors"] == 0
    with pytest.raises(MeasurementError, match="33 rising"):
        counter_figures(time, ckv, bits, VDD, rising[-34] + PS)
    with pytest.raises(MeasurementError, match="0 rising"):
        counter_figures(time, ckv, bits, VDD, time[-1])


def test_counter_refuses_nan_or_missing_bit():
    time, ckv, _, bits = counter_case()
    with pytest.raises(MeasurementError):
        counter_figures(time, ckv, bits[:4], VDD, SETTLED)
    with pytest.raises(MeasurementError):
        counter_figures(time, ckv, bits[1:], VDD, SETTLED)
    bits[2][7000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        counter_figures(time, ckv, bits, VDD, SETTLED)


# fref positions

def test_targets_place_fref_about_both_ckv_edges():
    rising = 0.05e-9 + PERIOD * np.arange(13)
    falling = rising + 0.4 * PERIOD
    sources, planned = targets(rising, falling, 120 * PS)

    # the first rising edge at or after each slot is 2.2375 ns + n * 2.5 ns
    offsets = [9.765625, 48.828125, 87.890625, 126.953125, 166.015625, 205.078125, 244.140625, 283.203125,
               -5, 0, 5, 120, 125, 130]
    edges = 2.2375e-9 + FREF_PERIOD * np.arange(14)
    assert planned == pytest.approx(edges + np.array(offsets) * PS, abs=1e-3 * PS)
    assert sources == pytest.approx(planned - 120 * PS, abs=1e-3 * PS)


def test_targets_follow_the_high_time_not_the_low_time():
    rising = 0.05e-9 + PERIOD * np.arange(13)
    for duty in (0.4, 0.6):
        _, planned = targets(rising, rising + duty * PERIOD, 0.0)
        assert planned[-3:] - planned[8:11] - 3 * FREF_PERIOD == pytest.approx([duty * PERIOD] * 3, abs=1e-3 * PS)


def test_targets_start_from_a_later_first_slot():
    rising = 0.05e-9 + PERIOD * np.arange(13)
    falling = rising + 0.4 * PERIOD
    _, planned = targets(rising, falling, 0.0)
    _, later = targets(rising, falling, 0.0, 3.0e-9)
    assert later - planned == pytest.approx([0.9375e-9] * 14, abs=1e-3 * PS)
    _, whole = targets(rising, falling, 0.0, FIRST_FREF + FREF_PERIOD)
    assert whole == pytest.approx(planned + FREF_PERIOD, abs=1e-3 * PS)


def test_targets_refuse_too_few_or_nan_edges():
    rising = 0.05e-9 + PERIOD * np.arange(13)
    falling = rising + 0.4 * PERIOD
    with pytest.raises(MeasurementError):
        targets(rising[:1], falling[:1], 0.0)
    with pytest.raises(MeasurementError):
        targets(rising, falling[:0], 0.0)
    with pytest.raises(MeasurementError):
        targets(rising, falling, np.nan)
    rising[4] = np.nan
    with pytest.raises(MeasurementError):
        targets(rising, falling, 0.0)


# Sampler edges

EDGES = np.arange(5) * 100 * PS


@pytest.mark.parametrize("instant, allowed", [(150, {2}), (65, {1}), (75, {1, 2}), (125, {1, 2}), (-10, {0, 1}),
                                              (380, {4})])
def test_allowed_edges_within_the_aperture_on_either_side(instant, allowed):
    assert APERTURE == pytest.approx(30 * PS)
    assert set(_allowed(EDGES, instant * PS)) == allowed
    assert _allowed(EDGES, instant * PS)[0] == min(i for i in allowed if EDGES[i] > instant * PS)


def test_allowed_refuses_an_instant_after_the_last_edge():
    with pytest.raises(MeasurementError, match="no ckv edge"):
        _allowed(EDGES, 410 * PS)


# Retimer

def count_after(k):
    return (k + 7) % 32


def retimer_case(positions, changes=None):
    """Time and nodes of a retimer that follows the contract for fref edges at positions.

    changes maps a position to amounts added to its r or f count, its r or f settling time, its
    ckr rise or fall, or its ckr height.
    """
    changes = changes or {}
    stop = FIRST_FREF + len(positions) * FREF_PERIOD + 0.5e-9
    time, ckv, rising, falling = clock(int((stop - PHASE) / PERIOD) + 4)
    time = time[time <= stop]

    moves = {name: [] for name in ["fref", "ckr"] + RETIMED + FALLING}
    for n, edge in enumerate(positions):
        a = int(np.searchsorted(rising, edge, side="right"))
        b = int(np.searchsorted(falling, edge, side="right"))
        drop = edge + FREF_PERIOD / 2
        timing = {"r": count_after(a), "r_at": falling[a] + 40 * PS,
                  "f": count_after(b), "f_at": falling[b] + PERIOD / 2 + 40 * PS,
                  "ckr_rise": rising[a + 2] + 58 * PS, "ckr_height": VDD,
                  "ckr_fall": rising[np.searchsorted(rising, drop) + 2] + 58 * PS}
        for key, amount in changes.get(n, {}).items():
            timing[key] += amount

        moves["fref"] += [(edge - FREF_EDGE / 2, edge + FREF_EDGE / 2, VDD),
                          (drop - FREF_EDGE / 2, drop + FREF_EDGE / 2, 0.0)]
        moves["ckr"] += [(timing["ckr_rise"] - 15 * PS, timing["ckr_rise"] + 15 * PS, timing["ckr_height"]),
                         (timing["ckr_fall"] - 15 * PS, timing["ckr_fall"] + 15 * PS, 0.0)]
        for i in range(BITS):
            moves[RETIMED[i]].append((timing["r_at"], timing["r_at"] + 20 * PS, VDD * ((timing["r"] % 32) >> i & 1)))
            moves[FALLING[i]].append((timing["f_at"], timing["f_at"] + 20 * PS, VDD * ((timing["f"] % 32) >> i & 1)))

    nodes = {name: ramps(time, steps) for name, steps in moves.items()}
    nodes["ckv"] = ckv[:time.size]
    nodes.update(zip(COUNT, counter_bits(time, rising, [count_after(k) for k in range(rising.size)])))
    return time, nodes


def spread(shares):
    return [PHASE + (SLOT + n * SLOT_STRIDE + share) * PERIOD for n, share in enumerate(shares)]


# well clear of every aperture, early then late in the cycle
CLEAR = spread([0.2, 0.7, 0.2, 0.7])


def ckr_rise(position):
    """ckr rise of a CLEAR position, two cycles and 58 ps after path A's edge."""
    share = 0.2 if position % 2 == 0 else 0.7
    return CLEAR[position] + (3 - share) * PERIOD + 58 * PS



def figures(time, nodes, start=SETTLED):
    return retimer_figures(time, nodes, VDD, start, time[-1])


def test_retimer_on_every_planned_position_is_clean():
    _, _, rising, falling = clock(16)
    _, planned = targets(rising, falling, 0.0)
    result = figures(*retimer_case(planned))
    assert result["retimer_positions"] == 14
    assert result["retimer_errors"] == 0
    assert result["ckr_runts"] == 0
    assert result["ckr_delay_ps"] == pytest.approx(58, abs=0.1)
    assert result["ckr_delay_spread_ps"] == pytest.approx(0, abs=0.1)
    assert result["ckv_period_ps"] == pytest.approx(312.5, abs=0.01)
    assert result["fref_nearest_edge_ps"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("shares", [[0.2, 0.7, 0.58], [0.58, 0.7, 0.2]])
def test_retimer_nearest_edge_takes_falling_edges_too(shares):
    result = figures(*retimer_case(spread(shares)))
    assert result["retimer_errors"] == 0
    assert result["fref_nearest_edge_ps"] == pytest.approx(0.08 * PERIOD / PS, abs=0.1)


@pytest.mark.parametrize("changes, errors", [
    ({1: {"r": 1}}, 1),
    ({2: {"r": -1}}, 1),
    ({0: {"f": 1}}, 1),
    ({3: {"f": -1}}, 1),
    ({1: {"r": 1, "f": 1}}, 1),
    ({0: {"r": 1}, 3: {"f": 1}}, 2),
])
def test_retimer_counts_each_position_with_r_or_f_one_off(changes, errors):
    assert figures(*retimer_case(CLEAR, changes))["retimer_errors"] == errors


def test_retimer_f_from_the_rising_edge_or_r_from_the_falling_edge_is_wrong_early_in_the_cycle():
    # early positions have f = C_k and r = C_k+1, late ones the same count in both
    early = {0: {"f": 1}, 2: {"f": 1}}
    assert figures(*retimer_case(CLEAR, early))["retimer_errors"] == 2
    early = {0: {"r": -1}, 2: {"r": -1}}
    assert figures(*retimer_case(CLEAR, early))["retimer_errors"] == 2


def test_retimer_ckr_a_cycle_late_fails_every_position():
    late = {n: {"ckr_rise": PERIOD} for n in range(4)}
    result = figures(*retimer_case(CLEAR, late))
    assert result["retimer_errors"] == 4
    assert result["ckr_delay_ps"] == pytest.approx(58, abs=0.1)


@pytest.mark.parametrize("slow", [0, 3])
def test_retimer_ckr_delay_spread_either_order(slow):
    result = figures(*retimer_case(CLEAR, {slow: {"ckr_rise": 27 * PS}}))
    assert result["retimer_errors"] == 0
    assert result["ckr_delay_spread_ps"] == pytest.approx(27, abs=0.1)
    assert result["ckr_delay_ps"] == pytest.approx(58 + 27 / 4, abs=0.1)


def test_retimer_r_must_settle_before_ckr_and_hold_until_the_next_fref():
    # r normally lands 1.5 cycles and 18 ps before ckr rises, and the check starts 20 ps before it
    ahead = 1.5 * PERIOD + 18 * PS
    assert figures(*retimer_case(CLEAR, {1: {"r_at": ahead - 30 * PS}}))["retimer_errors"] == 1
    assert figures(*retimer_case(CLEAR, {1: {"r_at": ahead - 45 * PS}}))["retimer_errors"] == 0

    time, nodes = retimer_case(CLEAR)
    glitch = ckr_rise(1) + 1e-9
    nodes["f3"] = np.abs(nodes["f3"] - pulse(time, glitch, glitch + 50 * PS, VDD))
    assert figures(time, nodes)["retimer_errors"] == 1


@pytest.mark.parametrize("changes, errors, runts", [
    ({2: {"ckr_height": -VDD}}, 1, 2),
    ({2: {"ckr_height": -0.6 * VDD}}, 1, 1),
    ({2: {"ckr_fall": -1.0e-9}}, 0, 2),
])
def test_retimer_missing_partial_or_narrow_ckr(changes, errors, runts):
    result = figures(*retimer_case(CLEAR, changes))
    assert (result["retimer_errors"], result["ckr_runts"]) == (errors, runts)


def test_retimer_extra_narrow_ckr_pulse_counts_at_both_levels_twice():
    time, nodes = retimer_case(CLEAR)
    nodes["ckr"] = nodes["ckr"] + pulse(time, CLEAR[3] + 2.2e-9, CLEAR[3] + 2.5e-9, VDD)
    result = figures(time, nodes)
    assert (result["retimer_errors"], result["ckr_runts"]) == (0, 4)


def test_retimer_narrow_ckr_caught_with_the_window_inside_a_fref_pulse():
    time, nodes = retimer_case(CLEAR, {2: {"ckr_fall": -1.0e-9}})
    result = figures(time, nodes, start=CLEAR[0] + 0.5e-9)
    assert (result["retimer_positions"], result["retimer_errors"], result["ckr_runts"]) == (3, 0, 2)

    # cut after the last ckr rise but before its fref falls
    inside = time <= CLEAR[3] + 1.0e-9
    result = retimer_figures(time[inside], {name: trace[inside] for name, trace in nodes.items()}, VDD,
                             CLEAR[0] + 0.5e-9, CLEAR[3] + 1.0e-9)
    assert (result["retimer_errors"], result["ckr_runts"]) == (0, 2)


def test_retimer_count_and_outputs_at_mid_rail_never_match():
    time, nodes = retimer_case(CLEAR)
    for name in ("q0", "r0", "f0"):
        nodes[name] = np.full(time.size, VDD / 2)
    assert figures(time, nodes)["retimer_errors"] == 4


def test_retimer_refuses_missing_or_nan_nodes():
    time, nodes = retimer_case(CLEAR)
    with pytest.raises(KeyError):
        figures(time, {name: trace for name, trace in nodes.items() if name != "f2"})
    nodes["r1"][np.searchsorted(time, ckr_rise(1) + 0.2e-9)] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        figures(time, nodes)


def test_retimer_refuses_no_fref_no_fref_fall_or_an_empty_window():
    time, nodes = retimer_case(CLEAR)
    with pytest.raises(MeasurementError, match="no fref edge"):
        figures(time, dict(nodes, fref=np.zeros(time.size)))
    held = ramps(time, [(CLEAR[0] - FREF_EDGE / 2, CLEAR[0] + FREF_EDGE / 2, VDD)])
    with pytest.raises(MeasurementError, match="never fell"):
        figures(time, dict(nodes, fref=held))
    with pytest.raises(MeasurementError):
        figures(time, nodes, start=time[-1])


# Clock start in the probe run

PROBE_END = 10e-9


def late_clock(begin, duty=0.5, end=PROBE_END, skip=(), extra=()):
    """Time and ckv, flat until a clock starts with a rising edge at begin; pulses whose index is in
    skip are left out, and each time in extra adds a 40 ps pulse there."""
    rising = begin + PERIOD * np.arange(int((end - begin) / PERIOD) + 1)
    rising = [t for k, t in enumerate(rising) if k not in skip and t + duty * PERIOD < end - 0.05e-9]
    pulses = [(t, t + duty * PERIOD) for t in rising] + [(t, t + 40 * PS) for t in extra]
    time = np.arange(0, PROBE_END, STEP)
    moves = []
    for up, down in pulses:
        moves += [(up - 10 * PS, up + 10 * PS, VDD), (down - 10 * PS, down + 10 * PS, 0.0)]
    return time, ramps(time, moves), np.array(rising)


@pytest.mark.parametrize("begin", [0.1e-9, 3.74e-9])
def test_clock_start_is_the_first_rising_edge(begin):
    time, ckv, rising = late_clock(begin)
    assert clock_start(time, ckv, VDD) == pytest.approx(begin, abs=0.1 * PS)


def test_clock_start_of_an_inverted_clock_is_its_falling_edge():
    time, ckv, _ = late_clock(2e-9, duty=0.3)
    assert clock_start(time, VDD - ckv, VDD) == pytest.approx(2e-9 + 0.3 * PERIOD, abs=0.1 * PS)


@pytest.mark.parametrize("skip, extra, expected", [((4,), (6.7e-9,), 6.825e-9), ((16,), (2.65e-9,), 6.5125e-9)])
def test_clock_start_follows_the_later_of_a_gap_and_a_runt(skip, extra, expected):
    time, ckv, _ = late_clock(1.2e-9, skip=skip, extra=extra)
    assert clock_start(time, ckv, VDD) == pytest.approx(expected, abs=0.1 * PS)


def test_clock_start_refuses_a_clock_that_starts_too_late_or_stops():
    time, ckv, _ = late_clock(PROBE_END - (PROBE_CYCLES - 0.5) * PERIOD)
    with pytest.raises(MeasurementError, match="needed"):
        clock_start(time, ckv, VDD)
    time, ckv, _ = late_clock(0.5e-9, end=PROBE_END - 3 * PERIOD)
    with pytest.raises(MeasurementError, match="stops"):
        clock_start(time, ckv, VDD)
    with pytest.raises(MeasurementError, match="does not run"):
        clock_start(time, np.full(time.size, VDD / 2), VDD)


def test_clock_start_refuses_nan_ckv():
    time, ckv, _ = late_clock(1e-9)
    ckv[4000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        clock_start(time, ckv, VDD)


# Bench

def test_bench_outside_signoff_fails_and_prints_no_figure(monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    bench = Path(__file__).resolve().parent.parent / "benches" / "clockpath.py"
    run = subprocess.run([sys.executable, str(bench)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "not run by signoff" in run.stderr
    assert " = " not in run.stdout
