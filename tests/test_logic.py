import json

import pytest

import benchkit
import logic


def output(results=None, failures=None, cases=None, extra=()):
    results = results if results is not None else {name: "pass" for name in logic.CASES_TT}
    lines = [f"case {name}: {result}" for name, result in results.items()]
    lines += list(extra)
    failed = sum(result != "pass" for result in results.values())
    lines.append(f"failures = {failed if failures is None else failures}")
    lines.append(f"cases = {len(results) if cases is None else cases}")
    lines += ["- logic_tb.sv:900: Verilog $finish",
              "- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28"]
    return "\n".join(lines) + "\n"


def with_result(name, result):
    results = {case: "pass" for case in logic.CASES_TT}
    results[name] = result
    return results


# known output
def test_all_pass():
    assert logic.parse_logic(output(), logic.CASES_TT) == (0, len(logic.CASES_TT), 0, [])


def test_fail_line_is_counted():
    text = output(with_result("bit_errors", "FAIL ERRORS read 0, expected 5"))
    assert logic.parse_logic(text, logic.CASES_TT) == (1, len(logic.CASES_TT), 0, ["bit_errors"])


def test_two_failures_in_order():
    results = with_result("train_short", "FAIL lane 3 timed out")
    results["word_rx_stopped"] = "FAIL no clock_timeout"
    failures, cases, _, failed = logic.parse_logic(output(results), logic.CASES_TT)
    assert (failures, cases, failed) == (2, len(logic.CASES_TT), ["train_short", "word_rx_stopped"])


def test_assertion_of_the_model_counts_as_a_failure():
    extra = ["[152000] %Error: seq.sv:40: Assertion failed in TOP.logic_tb.model: illegal state",
             "-Info: seq.sv:40: Verilog $stop, ignored due to +verilator+error+limit"]
    assert logic.parse_logic(output(extra=extra), logic.CASES_TT) == (1, len(logic.CASES_TT), 1, [])


def test_note_lines_are_skipped():
    assert logic.parse_logic(output(extra=["# lane 0 delay 64"]), logic.CASES_TT)[0] == 0


# missing lines
def test_missing_case_line_fails():
    results = {name: "pass" for name in logic.CASES_TT if name != "all_zero_lane"}
    with pytest.raises(benchkit.BenchError, match="all_zero_lane"):
        logic.parse_logic(output(results), logic.CASES_TT)


@pytest.mark.parametrize("name", ["failures", "cases"])
def test_missing_count_line_fails(name):
    text = "\n".join(line for line in output().splitlines() if not line.startswith(name + " ="))
    with pytest.raises(benchkit.BenchError, match=name):
        logic.parse_logic(text, logic.CASES_TT)


def test_empty_output_fails():
    with pytest.raises(benchkit.BenchError):
        logic.parse_logic("", logic.CASES_TT)


# garbled lines
@pytest.mark.parametrize("line", ["case train_long: pas", "case train_long", "case train_long: FAIL",
                                  "case train_long: FAIL ", "case : pass"])
def test_garbled_case_line_fails(line):
    text = output().replace("case train_long: pass", line)
    with pytest.raises(benchkit.BenchError):
        logic.parse_logic(text, logic.CASES_TT)


@pytest.mark.parametrize("line", ["failures = x", "failures = ", "failures 0", "failures = -1"])
def test_garbled_count_line_fails(line):
    text = output().replace("failures = 0", line)
    with pytest.raises(benchkit.BenchError):
        logic.parse_logic(text, logic.CASES_TT)


def test_unknown_line_fails():
    with pytest.raises(benchkit.BenchError, match="unexpected"):
        logic.parse_logic(output(extra=["train done"]), logic.CASES_TT)


def test_simulator_error_fails():
    with pytest.raises(benchkit.BenchError, match="simulator"):
        logic.parse_logic(output(extra=["%Error: model.sv:3: cannot open params"]), logic.CASES_TT)


# counts that disagree with the lines
def test_failures_count_must_match_fail_lines():
    with pytest.raises(benchkit.BenchError, match="FAIL lines"):
        logic.parse_logic(output(with_result("bit_errors", "FAIL no errors"), failures=0), logic.CASES_TT)
    with pytest.raises(benchkit.BenchError, match="FAIL lines"):
        logic.parse_logic(output(failures=1), logic.CASES_TT)


def test_cases_count_must_match_case_lines():
    with pytest.raises(benchkit.BenchError, match="case lines"):
        logic.parse_logic(output(cases=len(logic.CASES_TT) - 1), logic.CASES_TT)


def test_case_twice_fails():
    with pytest.raises(benchkit.BenchError, match="twice"):
        logic.parse_logic(output(extra=["case train_long: pass"]), logic.CASES_TT)


def test_unknown_case_fails():
    results = {"train_sideways": "pass", **{name: "pass" for name in logic.CASES_TT}}
    with pytest.raises(benchkit.BenchError, match="unknown case"):
        logic.parse_logic(output(results), logic.CASES_TT)


def test_cases_out_of_order_fail():
    names = list(logic.CASES_TT)
    names[0], names[1] = names[1], names[0]
    with pytest.raises(benchkit.BenchError, match="order"):
        logic.parse_logic(output({name: "pass" for name in names}), logic.CASES_TT)


# reset test
def test_reset_count_known():
    text = "# unknown gelic_rx.rx_valid\nreset_unknown_outputs = 3\nreset_test.sv:80: $finish called at 9000 (1ps)\n"
    assert logic.parse_reset(text) == 3
    assert logic.parse_reset("reset_unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "# nothing\n", "reset_unknown_outputs = \n", "reset_unknown_outputs = 2x\n",
                                  "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
                                  "reset_unknown_outputs = 0\nVCD warning\n"])
def test_reset_missing_or_garbled_fails(text):
    with pytest.raises(benchkit.BenchError):
        logic.parse_reset(text)


# inputs
def test_tracking_rows_in_order(tmp_path):
    path = tmp_path / "cases.json"
    path.write_text(json.dumps({"cases": [
        {"c0": 64, "f0": 1000, "f1": 1100, "k": 120, "current": 64, "code": 82, "clipped": False},
        {"c0": 0, "f0": 1500, "f1": 1400, "k": 120, "current": 0, "code": 0, "clipped": True}]}))
    assert logic.tracking_rows(path) == "64 1000 1100 120 64 82 0\n0 1500 1400 120 0 0 1\n"


def test_committed_tracking_cases_convert():
    rows = logic.tracking_rows().splitlines()
    assert len(rows) == len(json.loads(logic.TRACKING.read_text())["cases"])
    assert all(len(row.split()) == 7 for row in rows)


@pytest.mark.parametrize("text", ["", "{}", '{"cases": []}', '{"cases": [{"c0": 1}]}',
                                  '{"cases": [{"c0": 1.5, "f0": 1, "f1": 1, "k": 1, "current": 1, "code": 1, '
                                  '"clipped": false}]}'])
def test_garbled_tracking_cases_fail(tmp_path, text):
    path = tmp_path / "cases.json"
    path.write_text(text)
    with pytest.raises(benchkit.BenchError):
        logic.tracking_rows(path)


def test_missing_tracking_file_fails(tmp_path):
    with pytest.raises(benchkit.BenchError):
        logic.tracking_rows(tmp_path / "none.json")


def test_source_list(tmp_path):
    (tmp_path / "a.sv").write_text("module a; endmodule\n")
    (tmp_path / "files.f").write_text("// sources\n\na.sv\n")
    assert logic.source_list(tmp_path / "files.f", root=tmp_path) == [tmp_path / "a.sv"]
    (tmp_path / "files.f").write_text("a.sv\nb.sv\n")
    with pytest.raises(benchkit.BenchError, match="b.sv"):
        logic.source_list(tmp_path / "files.f", root=tmp_path)
    with pytest.raises(benchkit.BenchError):
        logic.source_list(tmp_path / "none.f", root=tmp_path)


def test_ff_group_alone():
    results = {name: "pass" for name in logic.CASES_FF}
    results["cal_code_m25"] = "FAIL lane 4 height 9, model 12.00"
    assert logic.parse_logic(output(results), logic.CASES_FF) == (1, len(logic.CASES_FF), 0, ["cal_code_m25"])


def test_a_group_must_not_hold_the_other_groups_cases():
    with pytest.raises(benchkit.BenchError):
        logic.parse_logic(output(), logic.CASES_FF)


def test_every_case_runs_once():
    names = [name for _, _, _, cases in logic.RUNS for name in cases]
    assert len(names) == len(set(names))
    assert {"word_rx_phase_400", "word_rx_minus_200ppm", "cal_code_p31", "train_long"} <= set(names)


def test_model_warning_is_no_failure():
    extra = ["[2000] %Warning: ac_couple.sv:23: logic_tb.model.u_ac.setup: a 943.3 ps coupling is not slow"]
    assert logic.parse_logic(output(extra=extra), logic.CASES_TT) == (0, len(logic.CASES_TT), 0, [])


def test_warning_without_its_time_is_unexpected():
    with pytest.raises(benchkit.BenchError):
        logic.parse_logic(output(extra=["%Warning: something odd"]), logic.CASES_TT)
