# -----------------------------------------------------------------------------
# test_flow.py: flow report parsing on known reports
# -----------------------------------------------------------------------------
import pytest

from kudrel import flow

STA = """\
[INFO ORD-0030] Using 1 thread(s).
max slew
corner slow setup_slack_ns {slow_setup}
corner slow hold_slack_ns {slow_hold}
corner fast setup_slack_ns {fast_setup}
corner fast hold_slack_ns {fast_hold}
Startpoint: u_tables/g_bank[0].g_stage[0].g_dec[0].g_word[0].flip[0]$_DFF_PN0_
cells 21437
"""

ROUTER_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 212.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

LYRDB = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>SG13G2 DRC runset</description>
 <original-file/>
 <generator>drc: script='sg13g2_maximal.drc'</generator>
 <top-cell>kudrel_correct</top-cell>
 <tags/>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space = 0.18</description></category>
  <category><name>M2.e</name><description>Min. Metal2 width</description></category>
 </categories>
 <cells><cell><name>kudrel_correct</name><variant/><layout-name/><references/></cell></cells>
 <items>
{items} </items>
</report-database>
"""

ITEM = ("  <item><tags/><category>'{rule}'</category><cell>kudrel_correct</cell>"
        "<visited>false</visited><multiplicity>1</multiplicity><image/>"
        "<values><value>edge-pair: (1,2;3,4)/(5,6;7,8)</value></values></item>\n")

POWER = """\
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.20e-03   1.00e-04   3.00e-06   1.30e-03  61.9%
Combinational          2.00e-04   4.00e-04   2.00e-06   6.02e-04  28.7%
Clock                  1.00e-04   1.00e-04   0.00e+00   2.00e-04   9.5%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.50e-03   6.00e-04   5.00e-06   2.10e-03 100.0%
                          71.4%      28.6%       0.2%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  1.80e-03   7.00e-04   1.00e-07   2.50e-03 100.0%
                          72.0%      28.0%       0.0%
"""


def sta(slow_setup="12.3456", slow_hold="0.2100", fast_setup="18.0000", fast_hold="0.0500"):
    return STA.format(slow_setup=slow_setup, slow_hold=slow_hold,
                      fast_setup=fast_setup, fast_hold=fast_hold)


# --- Timing -------------------------------------------------------------------

def test_slacks_known_answer():
    found = flow.slacks(sta())
    assert found[("slow", "setup")] == pytest.approx(12.3456)
    assert found[("fast", "hold")] == pytest.approx(0.05)
    assert flow.cell_count(sta()) == 21437


def test_worse_corner_in_both_orders():
    assert flow.worst(flow.slacks(sta()), "setup") == (pytest.approx(12.3456), "slow")
    assert flow.worst(flow.slacks(sta()), "hold") == (pytest.approx(0.05), "fast")
    swapped = flow.slacks(sta(slow_setup="18.0", fast_setup="-0.0123", slow_hold="-0.002", fast_hold="0.3"))
    assert flow.worst(swapped, "setup") == (pytest.approx(-0.0123), "fast")
    assert flow.worst(swapped, "hold") == (pytest.approx(-0.002), "slow")


@pytest.mark.parametrize("text", [
    "",
    sta().replace("corner fast hold_slack_ns 0.0500\n", ""),
    sta(slow_setup="INF"),
    sta(fast_hold="nan"),
    sta(slow_hold="--"),
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


def test_missing_cell_count_fails():
    with pytest.raises(flow.FlowError):
        flow.cell_count(sta().replace("cells 21437", "cells ?"))


# --- Violations ---------------------------------------------------------------

def test_router_takes_the_last_count():
    assert flow.router_violations(ROUTER_LOG.format(last=0)) == 0
    assert flow.router_violations(ROUTER_LOG.format(last=3)) == 3


def test_router_log_without_count_fails():
    with pytest.raises(flow.FlowError):
        flow.router_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_deck_markers_by_rule(tmp_path):
    path = tmp_path / "main.lyrdb"
    path.write_text(LYRDB.format(items=ITEM.format(rule="M1.b") * 2 + ITEM.format(rule="M2.e")))
    assert flow.deck_violations(path) == (3, {"M1.b": 2, "M2.e": 1})
    path.write_text(LYRDB.format(items=""))
    assert flow.deck_violations(path) == (0, {})


@pytest.mark.parametrize("text", [
    "",
    LYRDB.format(items=ITEM.format(rule="M1.b"))[:300],
    "<report-database><categories/></report-database>",
    "<html><categories/><items/></html>",
])
def test_garbled_deck_report_fails(tmp_path, text):
    path = tmp_path / "main.lyrdb"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.deck_violations(path)


def test_missing_deck_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.deck_violations(tmp_path / "none.lyrdb")


# --- Power and the whole report -------------------------------------------------

def test_power_per_corner():
    assert flow.power(POWER) == {"slow": pytest.approx(2.1e-3), "fast": pytest.approx(2.5e-3)}


def test_power_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.power(POWER.replace("Total ", "Sum "))


def finished_run(tmp_path, last=0, items=""):
    results, reports, logs = flow.folders(tmp_path, "base")
    for folder in (results, reports, logs, tmp_path / "drc"):
        folder.mkdir(parents=True, exist_ok=True)
    (reports / "sta.rpt").write_text(sta(fast_setup="-0.5"))
    (reports / "6_finish.rpt").write_text(POWER)
    (logs / "5_2_route.log").write_text(ROUTER_LOG.format(last=last))
    (tmp_path / "drc" / "kudrel_correct_kudrel_correct_full.lyrdb").write_text(LYRDB.format(items=items))
    return reports, logs


def test_report_figures(tmp_path):
    finished_run(tmp_path, last=2, items=ITEM.format(rule="M1.b"))
    lines = flow.report(tmp_path, "base")
    assert "setup_slack_ns = -0.5000" in lines
    assert "hold_slack_ns = 0.0500" in lines
    assert "drc_count = 3" in lines
    assert "cells = 21437" in lines
    assert "power_mw = 2.5000" in lines


@pytest.mark.parametrize("missing", ["sta.rpt", "6_finish.rpt", "5_2_route.log", "lyrdb"])
def test_report_with_a_missing_file_fails(tmp_path, missing):
    reports, logs = finished_run(tmp_path)
    if missing == "lyrdb":
        (tmp_path / "drc" / "kudrel_correct_kudrel_correct_full.lyrdb").unlink()
    elif missing == "5_2_route.log":
        (logs / missing).unlink()
    else:
        (reports / missing).unlink()
    with pytest.raises(flow.FlowError):
        flow.report(tmp_path, "base")
