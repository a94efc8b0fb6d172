"""Tests of the launch-lateness measurement (ragvane/launch.py)."""

import numpy as np
import pytest

from ragvane import launch
from ragvane.waveform import MeasurementError

PS = 1e-12
PERIOD = 1 / launch.FREQUENCY

NETLIST = """
.subckt tdc_launch d ck reset_b q vdd vss
XMn q d vss vss sg13_lv_nmos w=1u l=0.13u
.ends tdc_launch
.subckt tdc vdd vss fref ckv span zero q0 q1 q2 q3 q4 q5
XMfclkan fclk_b fref vss vss sg13_lv_nmos w=0.5u l=0.13u
Xlaunch_first fref_d cclk reset_b first vdd vss tdc_launch
XMs0n start2 start1 vss vss sg13_lv_nmos w=1u l=0.13u
Xarbiter0 start2 stop2 en q0 vdd vss tdc_arbiter_rise
XMs1n start3 start2 vss vss sg13_lv_nmos w=1u l=0.13u
Xarbiter1 start3 stop3 en q1 vdd vss tdc_arbiter_fall
XMs2n start4 start3 vss vss sg13_lv_nmos w=1u l=0.13u
Xarbiter2 start4 stop4 en q2 vdd vss tdc_arbiter_rise
XMs3n start5 start4 vss vss sg13_lv_nmos w=1u l=0.13u
Xarbiter3 start5 stop5 en q3 vdd vss tdc_arbiter_fall
XMs4n start6 start5 vss vss sg13_lv_nmos w=1u l=0.13u
Xarbiter4 start6 stop6 en q4 vdd vss tdc_arbiter_rise
XMs5n start7 start6 vss vss sg13_lv_nmos w=1u l=0.13u
Xarbiter5 start7 stop7 en q5 vdd vss tdc_arbiter_fall
XMenan en_n fref_d vss vss sg13_lv_nmos w=1u l=0.13u
XMenbn en en_n vss vss sg13_lv_nmos w=3u l=0.13u
XCwen en vss cparasitic c=20f
.ends tdc
"""


# Front end

def test_front_end_keeps_the_launchers_the_first_stages_and_the_enable():
    front = launch.front_end(NETLIST, stages=4).splitlines()
    assert front[0] == ".subckt tdc_front vdd vss fref ckv span zero q0 q1 q2 q3"
    assert front[-1] == ".ends tdc_front"
    assert "Xlaunch_first fref_d cclk reset_b first vdd vss tdc_launch" in front
    assert any(line.startswith("Xarbiter3 ") for line in front)
    assert not any(line.startswith(("Xarbiter4 ", "XMs4n ")) for line in front)
    assert [line.split()[0] for line in front if line.lower().startswith(("xmen", "xcwen"))] == ["XMenan", "XMenbn",
                                                                                                 "XCwen"]


@pytest.mark.parametrize("netlist", [
    "",
    NETLIST.replace(".subckt tdc vdd", ".subckt tdc_line vdd"),
    NETLIST.replace("Xarbiter3 ", "Xother3 "),
    NETLIST.replace("XMenan", "XMx1").replace("XMenbn", "XMx2"),
    NETLIST.replace("vdd vss fref ckv span zero q0", "vss vdd fref ckv span zero q0"),
])
def test_a_netlist_without_the_tdc_or_its_parts_fails(netlist):
    with pytest.raises(MeasurementError):
        launch.front_end(netlist, stages=4)


# fref placement

def test_plan_puts_fref_its_lead_before_an_edge_with_the_low_time_between():
    rising = 1e-9 + PERIOD * np.arange(6)
    delay = 37 * PS
    leads = [200 * PS, 120 * PS, 8 * PS, 0.0]
    sources = launch.plan(rising, delay, leads, first=3e-9)
    at_pin = sources + delay
    for moment, lead in zip(at_pin, leads):
        # the next edge of the tank's grid lies exactly lead after fref at the pin
        edge = moment + lead
        assert abs((edge - rising[-1]) / PERIOD - round((edge - rising[-1]) / PERIOD)) < 1e-6
    assert at_pin[0] >= 3e-9 - 1 * PS
    low = np.diff(at_pin) - launch.FREF_HIGH
    assert np.all(low >= launch.FREF_LOW - 1 * PS)
    assert np.all(low < launch.FREF_LOW + PERIOD + 1 * PS)


def test_plan_needs_edges_and_a_delay():
    with pytest.raises(MeasurementError):
        launch.plan([1e-9], 0.0, [10 * PS])
    with pytest.raises(MeasurementError):
        launch.plan([1e-9, 1.3e-9], float("nan"), [10 * PS])


# Lateness

def edges_for(leads, late, delay=300 * PS):
    """fref, ckv and stop-line edges for fref leads[n] before an edge, the stop line rising delay + late[n] after it."""
    fref, rising, stop = [], [], []
    for n, (lead, extra) in enumerate(zip(leads, late)):
        edge = 2e-9 + n * 8 * PERIOD
        fref.append(edge - lead)
        rising += [edge - PERIOD, edge, edge + PERIOD, edge + 2 * PERIOD]
        stop.append(edge + delay + extra)
    return np.array(fref), np.array(sorted(rising)), np.array(stop)


def test_lateness_reads_each_lead_and_delay():
    leads = [150 * PS, 40 * PS, 20 * PS, 4 * PS]
    late = [0.0, 3 * PS, 220 * PS, PERIOD]
    found, delays = launch.lateness(*edges_for(leads, late), leads)
    assert found == pytest.approx(leads, abs=1e-15)
    assert delays == pytest.approx([300 * PS + x for x in late], abs=1e-15)


def test_lateness_fails_without_a_stop_edge_or_with_a_missing_fref():
    fref, rising, stop = edges_for([150 * PS, 40 * PS], [0.0, 0.0])
    with pytest.raises(MeasurementError):
        launch.lateness(fref, rising, stop[:1], [150 * PS, 40 * PS])
    with pytest.raises(MeasurementError):
        launch.lateness(fref[:1], rising, stop, [150 * PS, 40 * PS])


def test_table_takes_the_lateness_against_the_reference_lead():
    leads = np.array([180.0, 100.0, 90.0, 30.0, 20.0]) * PS
    delays = np.array([295.0, 298.0, 300.0, 310.0, 520.0]) * PS
    result = launch.table(leads, delays, 94 * PS)
    # 94 ps lies 0.4 of the way from 90 to 100 ps, where the delay is 298.8 ps
    assert result["delay_ps"] == pytest.approx(299.2)
    assert result["lateness_ps"] == pytest.approx([-4.2, -1.2, 0.8, 10.8, 220.8])
    assert result["leads_ps"] == pytest.approx([180, 100, 90, 30, 20])


@pytest.mark.parametrize("leads, delays, reference", [
    ([100, 90, 95], [1, 2, 3], 94),
    ([100, 90], [1, float("nan")], 94),
    ([100, 90], [1, 2], 150),
    ([200, 10], [1, 2], 94),
    ([100], [1], 94),
])
def test_a_table_with_rising_leads_or_no_leads_about_the_reference_fails(leads, delays, reference):
    with pytest.raises(MeasurementError):
        launch.table(np.array(leads) * PS, np.array(delays) * PS, reference * PS)


# Figures

def test_figures_of_a_known_table():
    result = {"leads_ps": [120, 36, 28, 24, 20, 16], "lateness_ps": [-2, 6, 19, 41, 280, 306], "period_ps": 322.6}
    found = launch.figures(result)
    assert found == {"launch_aperture_ps": 36.0, "launch_next_edge_ps": 20.0, "launch_late_ps": 41.0}


def test_figures_pick_the_largest_lead_in_either_order():
    result = {"leads_ps": [16, 36, 120, 20], "lateness_ps": [306, 6, -2, 280], "period_ps": 322.6}
    again = {"leads_ps": [20, 120, 36, 16], "lateness_ps": [280, -2, 6, 306], "period_ps": 322.6}
    assert launch.figures(result) == launch.figures(again)
    assert launch.figures(result)["launch_next_edge_ps"] == 20.0


def test_figures_need_a_whole_table():
    with pytest.raises(MeasurementError):
        launch.figures({"leads_ps": [120, 36], "lateness_ps": [1.0], "period_ps": 322.6})
    with pytest.raises(MeasurementError):
        launch.figures({"leads_ps": [], "lateness_ps": [], "period_ps": 322.6})
