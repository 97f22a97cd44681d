import importlib.util
import pathlib

import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


flow = load("flow")
logic = load("logic")

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 11.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 0 net violations.
"""

DRC_REPORT = """violation type: Short
	srcs: net12 net13
	bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer Metal2
violation type: Metal2.MinStp
	srcs: net7
	bbox = ( 40.1, 10.2 ) - ( 40.3, 10.4 ) on Layer Metal2
"""

MEASURE = """check_setup begin
check_setup end
setup_slack_ns = 6.9281
hold_slack_ns = 0.3005
die_area_um2 = 10000.0
core_area_um2 = 3890.1
cell_count = 46
"""

NAMES = ["setup_slack_ns", "hold_slack_ns", "die_area_um2", "core_area_um2", "cell_count"]


def write_reports(folder, drc=DRC_REPORT, route=ROUTE_LOG):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text(drc)
    (reports / "drt_antennas.log").write_text("")
    (logs / "5_2_route.log").write_text(route)
    return reports, logs


def test_violations_known_answer(tmp_path):
    reports, logs = write_reports(tmp_path)
    assert flow.violations(reports, logs) == 2


def test_clean_route_counts_zero(tmp_path):
    reports, logs = write_reports(tmp_path, drc="", route="[INFO DRT-0199]   Number of violations = 0.\n"
                                                         "[INFO ANT-0002] Found 0 net violations.\n")
    assert flow.violations(reports, logs) == 0


def test_missing_drc_report_fails(tmp_path):
    reports, logs = write_reports(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.violations(reports, logs)


def test_route_log_without_antenna_check_fails(tmp_path):
    reports, logs = write_reports(tmp_path, route="[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(flow.FlowError):
        flow.violations(reports, logs)


def test_measured_figures_known_answer():
    figures = flow.measured_figures(MEASURE, NAMES)
    assert figures["hold_slack_ns"] == pytest.approx(0.3005)
    assert figures["cell_count"] == 46
    assert flow.setup_complaints(MEASURE) == []


@pytest.mark.parametrize("text", [
    MEASURE.replace("hold_slack_ns = 0.3005\n", ""),
    MEASURE.replace("0.3005", "nan-ish"),
    MEASURE + "setup_slack_ns = 1.0\n",
])
def test_garbled_measure_fails(text):
    with pytest.raises(flow.FlowError):
        flow.measured_figures(text, NAMES)


def test_check_setup_complaint_is_found():
    text = MEASURE.replace("check_setup end", "Warning: There is 1 unconstrained endpoint.\ncheck_setup end")
    assert flow.setup_complaints(text) == ["Warning: There is 1 unconstrained endpoint."]
    with pytest.raises(flow.FlowError):
        flow.setup_complaints("setup_slack_ns = 1.0\n")


SEQUENCE = """failure at 9500 ns: SEL changed to 01 500 ns after CLK rose
ERROR: model/halsh_model.sv:140: SEL changed inside the window
ERROR: model/halsh_model.sv:160: SEL unknown at the sample instant
ERROR: model/halsh_model.sv:150: CH changed inside the window
SEL window violations: 1
CH window violations: 1
failures counted: 3
benches/logic/halsh_ctrl_tb.sv:219: $finish called at 125460000 (1ps)
"""


def test_sequence_failures_add_other_model_errors():
    assert logic.sequence_failures(SEQUENCE) == 4


def test_unfinished_or_garbled_sequence_fails():
    with pytest.raises(logic.BenchError):
        logic.sequence_failures(SEQUENCE.replace("$finish called", "stopped"))
    with pytest.raises(logic.BenchError):
        logic.sequence_failures(SEQUENCE.replace("failures counted: 3", "failures counted: two"))
    with pytest.raises(logic.BenchError):
        logic.sequence_failures(SEQUENCE.replace("CH window violations: 1\n", ""))


def test_reset_needs_unknown_start():
    finished = "$finish called at 42200000 (1ps)\n"
    assert logic.reset_unknowns("unknown outputs: 3\n" + finished) == 3
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns("known before reset\nunknown outputs: 0\n" + finished)


def test_reset_values_are_counted():
    finished = "$finish called at 57200000 (1ps)\n"
    assert logic.reset_failures("reset values wrong: 2\nunknown outputs: 0\n" + finished) == 2
    with pytest.raises(logic.BenchError):
        logic.reset_failures("unknown outputs: 0\n" + finished)
    with pytest.raises(logic.BenchError):
        logic.reset_failures("reset values wrong: 0\n")
