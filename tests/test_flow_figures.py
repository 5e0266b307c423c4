"""Flow figures from route reports and STA tables with known answers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = next(parent for parent in Path(__file__).resolve().parents if (parent / "flow" / "figures.py").is_file())
SPEC = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(figures)
FigureError = figures.FigureError

# Excerpt of a detailed-route report and log of this flow, stopped after one iteration
REPORT = """violation type: Short
\tsrcs: net:count\\[0\\] net:net18
\tbbox = (46.9400, 58.2400) - (47.0550, 58.5300) on Layer Metal2
violation type: Short
\tsrcs: net:count\\[0\\] net:net18
\tbbox = (46.9150, 58.2800) - (47.0550, 58.4800) on Layer Metal2
"""
LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 22.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def table_text(delays, setup=0.25, hold=0.125, skip=(), library="slow_1p08V_125C"):
    """An STA table with the given delays in ns, keyed by (enable index, edge)."""
    lines = [f"library sg13g2_stdcell_{library}.lib", f"setup_slack_ns {setup}", f"hold_slack_ns {hold}"]
    for index in range(8):
        for edge in ("rise", "fall"):
            if (index, edge) not in skip:
                lines.append(f"delay_ns en[{index}] {edge} {delays.get((index, edge), 0.9)}")
    for index in range(8):
        lines.append(f"driver en[{index}] sg13g2_inv_16 en_lane{index}_drive3")
        lines.append(f"stage en[{index}] sg13g2_dfrbpq_2>sg13g2_buf_2>sg13g2_inv_4>sg13g2_inv_16")
    lines += ["die_um 95.04 98.28", "cells 94", "fill_cells 542"]
    return "\n".join(lines) + "\n"


def test_route_violations_agree(tmp_path):
    assert figures.route_violations(write(tmp_path, "drc.rpt", REPORT), write(tmp_path, "route.log", LOG)) == 2


def test_clean_route_is_zero(tmp_path):
    log = write(tmp_path, "route.log", LOG.replace("= 2.", "= 0."))
    assert figures.route_violations(write(tmp_path, "drc.rpt", ""), log) == 0


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(FigureError, match="missing"):
        figures.route_violations(tmp_path / "drc.rpt", write(tmp_path, "route.log", LOG))


def test_route_log_without_count_fails(tmp_path):
    with pytest.raises(FigureError, match="no 'Number of violations'"):
        figures.route_violations(write(tmp_path, "drc.rpt", REPORT), write(tmp_path, "route.log", "done\n"))


def test_garbled_route_count_fails(tmp_path):
    log = write(tmp_path, "route.log", LOG.replace("= 2.", "= two."))
    with pytest.raises(FigureError, match="route.log:4"):
        figures.route_violations(write(tmp_path, "drc.rpt", REPORT), log)


def test_route_report_and_log_disagree(tmp_path):
    log = write(tmp_path, "route.log", LOG.replace("= 2.", "= 0."))
    with pytest.raises(FigureError, match="lists 2 violations"):
        figures.route_violations(write(tmp_path, "drc.rpt", REPORT), log)


def test_spread_in_ps_over_enables_and_edges(tmp_path):
    # The earliest is en[3] falling and the latest en[6] rising: 12 ps apart.
    delays = {(3, "fall"): 0.894, (6, "rise"): 0.906, (6, "fall"): 0.897, (3, "rise"): 0.903}
    table = figures.read_table(write(tmp_path, "slow.txt", table_text(delays)))
    assert figures.enable_spread_ps(table["delay_ns"]) == pytest.approx(12.0, abs=1e-9)


def test_spread_takes_both_edges(tmp_path):
    # Every rise is at 0.9 ns, and one fall alone is 4 ps later.
    table = figures.read_table(write(tmp_path, "slow.txt", table_text({(0, "fall"): 0.904})))
    assert figures.enable_spread_ps(table["delay_ns"]) == pytest.approx(4.0, abs=1e-9)
    table = figures.read_table(write(tmp_path, "fast.txt", table_text({(7, "rise"): 0.896})))
    assert figures.enable_spread_ps(table["delay_ns"]) == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("setup, hold, worst", [(0.25, 0.125, 0.125), (0.125, 0.25, 0.125), (-0.1, 0.3, -0.1)])
def test_worst_slack_of_setup_and_hold(tmp_path, setup, hold, worst):
    table = figures.read_table(write(tmp_path, "slow.txt", table_text({}, setup=setup, hold=hold)))
    assert figures.worst_slack_ns(table) == worst


def test_printed_figures(tmp_path):
    slow = figures.read_table(write(tmp_path, "slow.txt", table_text({(2, "rise"): 0.91}, setup=-0.05)))
    fast = figures.read_table(write(tmp_path, "fast.txt", table_text({(5, "fall"): 0.893}, hold=0.2,
                                                                     library="fast_1p32V_m40C")))
    lines = figures.figures(write(tmp_path, "drc.rpt", REPORT), write(tmp_path, "route.log", LOG),
                            {"slow": slow, "fast": fast})
    assert lines[:5] == ["route_violations = 2", "slack_slow_ns = -0.0500", "slack_fast_ns = 0.2000",
                         "enable_spread_slow_ps = 10.00", "enable_spread_fast_ps = 7.00"]
    assert "en2_rise_delay_slow_ps = 910.00" in lines
    assert "en[0] is driven by sg13g2_inv_16 (en_lane0_drive3), output stage " \
           "sg13g2_dfrbpq_2 > sg13g2_buf_2 > sg13g2_inv_4 > sg13g2_inv_16" in lines


def test_swapped_libraries_fail(tmp_path):
    slow = figures.read_table(write(tmp_path, "slow.txt", table_text({})))
    fast = figures.read_table(write(tmp_path, "fast.txt", table_text({}, library="fast_1p32V_m40C")))
    with pytest.raises(FigureError, match="slow table was timed at"):
        figures.figures(write(tmp_path, "drc.rpt", REPORT), write(tmp_path, "route.log", LOG),
                        {"slow": fast, "fast": slow})


def test_missing_delay_fails(tmp_path):
    with pytest.raises(FigureError, match=r"delay of en\[4\] fall"):
        figures.read_table(write(tmp_path, "slow.txt", table_text({}, skip={(4, "fall")})))


def test_garbled_table_line_fails(tmp_path):
    text = table_text({}).replace("delay_ns en[1] rise 0.9", "delay_ns en[1] rise nan")
    with pytest.raises(FigureError, match="slow.txt:6"):
        figures.read_table(write(tmp_path, "slow.txt", text))


def test_unknown_table_line_fails(tmp_path):
    with pytest.raises(FigureError, match="unexpected line"):
        figures.read_table(write(tmp_path, "slow.txt", table_text({}) + "worst 0.1\n"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(FigureError, match="missing"):
        figures.read_table(tmp_path / "slow.txt")


def test_main_fails_without_printing(tmp_path, capsys):
    code = figures.main(["--drc-report", str(tmp_path / "drc.rpt"), "--route-log", str(tmp_path / "route.log"),
                         "--slow", str(tmp_path / "slow.txt"), "--fast", str(tmp_path / "fast.txt")])
    assert code == 1
    assert capsys.readouterr().out == ""
