import json
import math

import pytest

from kumlet.datasheet import (ARRAY_EDGE, EDGE_ALONE, EDGE_IN_ARRAY, SCHEMATIC, SINE_BIN, SINE_SAMPLES,
                              DatasheetError, linearity_samples, main, margin, model_spectrum, netlist_source,
                              number, read_codes, read_values, results, results_rst, sample_thresholds, signed,
                              spectrum_dbfs, worst)

LIMITS = """
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_cold"
process = "ss"

[[spec]]
name = "dnl"
figure = "linearity.dnl_lsb"
max = 0.4
unit = "LSB"
samples = 2
corners = ["tt", "ss_cold"]

[[spec]]
name = "trim_span"
figure = "trim.span_lsb"
min = 2.8
unit = "LSB"

[[spec]]
name = "kickback_shift"
figure = "kickback.shift_lsb"
max = 0.15
unit = "LSB"
cell = "comparator_edge"

[[spec]]
name = "sndr"
figure = "model_sndr.sndr_db"
min = 23.5
unit = "dB"
"""

VALUES = """row,where,value,unit,netlist
dnl,tt sample 1,0.12,LSB,schematic
dnl,tt sample 2,0.175,LSB,schematic
dnl,ss_cold sample 1,0.09,LSB,schematic
dnl,ss_cold sample 2,0.16,LSB,schematic
trim_span,tt threshold=0,2.91,LSB,schematic
trim_span,ss_cold threshold=7,2.81,LSB,schematic
trim_span,ss_cold threshold=0,2.86,LSB,schematic
kickback_shift,tt,0.0625,LSB,schematic
kickback_shift,ss_cold,0.3,LSB,schematic
"""

EDGE_DRAWN = ".subckt comparator_edge inp inn\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends comparator_edge\n"
EDGE_SCHEMATIC = (".subckt comparator_edge inp inn\nXCORE inp inn comparator_core\n+ w_inp=3.3\n"
                  ".ends comparator_edge\n")
ARRAY_DECK = "* test\nXFLASH vinp vinn pre_n\n+ t15 vdda 0 flash\n.end\n"
SINGLE_EDGE_DECK = "* test\nXCMP vinp vinn pre_n t1 t1_b vdda 0 comparator_edge\n.end\n"
SINGLE_DECK = "* test\nXCMP vinp vinn pre_n t1 t1_b vdda 0 comparator w_inp=7.78 w_inn=7.78\n.end\n"


def run_folder(path, cells, deck):
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(cells)
    (path / "run.sp").write_text(deck)


def make_run(root, values=VALUES, figures=None, items=None):
    run = root / "signoff" / "kumlet"
    spec = run / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    for corner in ("tt", "ss_cold"):
        for sample in (1, 2):
            run_folder(spec / "linearity" / f"{corner}_sample_{sample}", EDGE_DRAWN, ARRAY_DECK)
        run_folder(spec / "trim" / f"{corner}_threshold_0", EDGE_DRAWN, SINGLE_DECK)
        run_folder(spec / "trim" / f"{corner}_threshold_7", EDGE_DRAWN, SINGLE_EDGE_DECK)
        run_folder(spec / "kickback" / corner, EDGE_DRAWN, ARRAY_DECK)
    report = {
        "verdict": "OPEN",
        "figures": figures if figures is not None else
        {"spec.dnl": 0.175, "spec.trim_span": 2.81, "spec.kickback_shift": 0.3},
        "checks": {"spec": {"items": items if items is not None else [
            {"name": "dnl", "status": "pass"},
            {"name": "trim_span", "status": "pass"},
            {"name": "kickback_shift", "status": "fail", "pending": "a reason"},
            {"name": "sndr", "status": "fail", "pending": "the model is not built yet"},
        ]}},
    }
    (run / "report.json").write_text(json.dumps(report))
    limits = root / "kumlet.limits.toml"
    limits.write_text(LIMITS)
    return root / "signoff", limits


def by_name(entries):
    return {entry["name"]: entry for entry in entries}


# WORST FIGURE AND MARGIN

def test_margin_known_answers():
    assert margin(0.175, high=0.4) == pytest.approx(0.225)
    assert margin(2.81289, low=2.8) == pytest.approx(0.01289)
    assert margin(0.209, high=0.2) == pytest.approx(-0.009)
    assert margin(300, low=280, high=420) == pytest.approx(20)
    assert margin(410, low=280, high=420) == pytest.approx(10)
    with pytest.raises(ValueError):
        margin(1.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_picked_in_either_order(reverse):
    high_row = [("tt sample 1", 0.12), ("ss_cold sample 2", 0.31), ("tt sample 2", -0.2)]
    low_row = [("tt", 2.91), ("ss_cold", 2.81), ("ff_hot", 2.97)]
    if reverse:
        high_row.reverse()
        low_row.reverse()
    assert worst(high_row, high=0.4) == ("ss_cold sample 2", 0.31)
    assert worst(low_row, low=2.8) == ("ss_cold", 2.81)
    assert worst([("a", 290), ("b", 415)], low=280, high=420) == ("b", 415)


def test_numbers_round_as_their_decimal_text():
    assert number(1.2425) == "1.243"
    assert number(0.0625) == "0.0625"
    assert number(180.0) == "180"
    assert number(0.0) == "0"
    assert number(0.2711671241050476) == "0.2712"
    assert number(23838.0) == "23838"
    assert signed(0.225) == "+0.225"
    assert signed(-0.008887) == "-0.008887"


# RESULTS OF A RUN

def test_results_of_a_run(tmp_path):
    signoff, limits = make_run(tmp_path)
    verdict, entries = results(signoff, limits, {"kumlet:spec:sndr"})
    rows = by_name(entries)
    assert verdict == "OPEN"
    assert list(rows) == ["dnl", "trim_span", "kickback_shift", "sndr"]

    assert rows["dnl"]["figure"] == pytest.approx(0.175)
    assert rows["dnl"]["where"] == "tt sample 2"
    assert rows["dnl"]["margin"] == pytest.approx(0.225)
    assert rows["dnl"]["status"] == "met"
    assert rows["dnl"]["source"] == ARRAY_EDGE

    assert rows["trim_span"]["figure"] == pytest.approx(2.81)
    assert rows["trim_span"]["margin"] == pytest.approx(0.01)
    assert rows["trim_span"]["source"] == f"{EDGE_ALONE} ({SCHEMATIC} at threshold=0)"

    assert rows["kickback_shift"]["status"] == "open"
    assert rows["kickback_shift"]["margin"] == pytest.approx(-0.15)
    assert rows["kickback_shift"]["source"] == EDGE_IN_ARRAY

    assert rows["sndr"]["figure"] is None
    assert rows["sndr"]["status"] == "open"
    assert rows["sndr"]["source"] == "model"


def test_table_names_the_run_and_escapes_bars(tmp_path):
    signoff, limits = make_run(tmp_path)
    verdict, entries = results(signoff, limits, set())
    entries[0]["about"] = "largest |DNL| after trim"
    text = results_rst(verdict, entries, "CI run of 1a2b3c4")
    first = text.splitlines()[0]
    assert first.startswith(".. Generated by `make datasheet`")
    assert "CI run of 1a2b3c4" in first
    assert ".. |run| replace:: CI run of 1a2b3c4" in text
    assert ".. |dnl| replace:: 0.175 LSB" in text
    assert "largest \\|DNL\\| after trim" in text
    assert text.count("     - CI run of 1a2b3c4") == 4
    with pytest.raises(DatasheetError):
        results_rst(verdict, entries, " ")


def test_row_missing_from_the_run_fails(tmp_path):
    values = "\n".join(line for line in VALUES.splitlines() if not line.startswith("trim_span")) + "\n"
    items = [{"name": "dnl", "status": "pass"}, {"name": "kickback_shift", "status": "fail"},
             {"name": "sndr", "status": "fail", "pending": "later"}]
    signoff, limits = make_run(tmp_path, values=values, items=items)
    with pytest.raises(DatasheetError, match="trim_span is missing"):
        results(signoff, limits, set())


def test_unmeasured_row_that_is_not_pending_fails(tmp_path):
    items = [{"name": "dnl", "status": "pass"}, {"name": "trim_span", "status": "pass"},
             {"name": "kickback_shift", "status": "fail"}, {"name": "sndr", "status": "fail"}]
    signoff, limits = make_run(tmp_path, items=items)
    with pytest.raises(DatasheetError, match="sndr has no figure"):
        results(signoff, limits, set())


def test_garbled_value_fails(tmp_path):
    signoff, limits = make_run(tmp_path, values=VALUES.replace("0.175", "0.1x5"))
    with pytest.raises(DatasheetError, match="not a number"):
        results(signoff, limits, set())
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "absent.csv")


def test_worst_that_differs_from_the_report_fails(tmp_path):
    signoff, limits = make_run(tmp_path, figures={"spec.dnl": 0.16})
    with pytest.raises(DatasheetError, match="differs from the report"):
        results(signoff, limits, set())


def test_verdict_that_differs_from_the_report_fails(tmp_path):
    items = [{"name": "dnl", "status": "fail"}, {"name": "trim_span", "status": "pass"},
             {"name": "kickback_shift", "status": "fail"}, {"name": "sndr", "status": "fail", "pending": "later"}]
    signoff, limits = make_run(tmp_path, items=items)
    with pytest.raises(DatasheetError, match="the report says fail"):
        results(signoff, limits, set())


def test_netlist_sources(tmp_path):
    cases = {
        "array": (EDGE_DRAWN, ARRAY_DECK, ARRAY_EDGE),
        "alone": (EDGE_DRAWN, SINGLE_EDGE_DECK, EDGE_ALONE),
        "other": (EDGE_DRAWN, SINGLE_DECK, SCHEMATIC),
        "undrawn": (EDGE_SCHEMATIC, ARRAY_DECK, SCHEMATIC),
        "bias": (".subckt bias vdda vssa vbias vcas\n.ends bias\n", "X1 vdda 0 vbias vcas bias\n", SCHEMATIC),
    }
    for name, (cells, deck, expected) in cases.items():
        run_folder(tmp_path / name, cells, deck)
        assert netlist_source(tmp_path / name) == expected, name
    (tmp_path / "empty").mkdir()
    with pytest.raises(DatasheetError):
        netlist_source(tmp_path / "empty")


# LINEARITY AFTER TRIM

def linearity_log(error_8=0.0, error_9=0.0, dnl=None, inl=None):
    lines = []
    for k in range(1, 16):
        lines.append(f"error_lsb_{k} = {error_8 if k == 8 else error_9 if k == 9 else 0}")
    if dnl is not None:
        lines += [f"dnl_lsb = {dnl}", f"inl_lsb = {inl}"]
    return "\n".join(lines) + "\n"


def test_thresholds_from_the_printed_errors(tmp_path):
    (tmp_path / "command.log").write_text(linearity_log(error_8=0.2, error_9=-0.1))
    levels = sample_thresholds(tmp_path)
    assert levels[7] == pytest.approx(0.2 * 0.05)
    assert levels[8] == pytest.approx(0.9 * 0.05)
    assert levels[0] == pytest.approx(-7 * 0.05)


def test_linearity_samples_match_the_printed_figures(tmp_path):
    folder = tmp_path / "linearity" / "tt_sample_1"
    folder.mkdir(parents=True)
    folder.joinpath("command.log").write_text(linearity_log(error_8=0.2, dnl=0.2, inl=0.2))
    (sample, result), = linearity_samples(tmp_path, "tt")
    assert sample == 1
    assert result["dnl"][6] == pytest.approx(0.2)
    assert result["dnl"][7] == pytest.approx(-0.2)

    folder.joinpath("command.log").write_text(linearity_log(error_8=0.2, dnl=0.1, inl=0.2))
    with pytest.raises(DatasheetError, match="does not match"):
        linearity_samples(tmp_path, "tt")
    folder.joinpath("command.log").write_text("error_lsb_1 = 0\n")
    with pytest.raises(DatasheetError, match="no error_lsb_2"):
        linearity_samples(tmp_path, "tt")
    with pytest.raises(DatasheetError):
        linearity_samples(tmp_path, "ss_cold")


# MODEL SPECTRUM

@pytest.mark.parametrize("amplitude, expected", [(8.0, 0.0), (4.0, -6.0206)])
def test_spectrum_of_a_known_sine(amplitude, expected):
    codes = [7.5 + amplitude * math.sin(2 * math.pi * SINE_BIN * n / SINE_SAMPLES + 0.4)
             for n in range(SINE_SAMPLES)]
    frequency, dbfs = spectrum_dbfs(codes)
    assert int(dbfs.argmax()) + 1 == SINE_BIN
    assert frequency[SINE_BIN - 1] == pytest.approx(250 * SINE_BIN / SINE_SAMPLES)
    assert dbfs[SINE_BIN - 1] == pytest.approx(expected, abs=1e-6)
    assert dbfs[SINE_BIN - 2] < -100


def write_model_run(folder, codes, log="sndr_db = 24.8\n"):
    folder.mkdir(parents=True, exist_ok=True)
    folder.joinpath("sine_codes.txt").write_text("".join(f"{code}\n" for code in codes))
    folder.joinpath("command.log").write_text(log)


def quantized_sine():
    return [min(15, max(0, int(math.floor(8 + 8 * math.sin(2 * math.pi * SINE_BIN * n / SINE_SAMPLES + 0.4)))))
            for n in range(SINE_SAMPLES)]


def test_model_spectrum_reads_the_run(tmp_path):
    write_model_run(tmp_path / "model_sndr" / "tt", quantized_sine())
    frequency, dbfs, sndr = model_spectrum(tmp_path)
    assert sndr == pytest.approx(24.8)
    assert dbfs[SINE_BIN - 1] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("change", ["short", "range", "garbled", "no_sndr", "missing"])
def test_bad_model_run_fails(tmp_path, change):
    codes = quantized_sine()
    folder = tmp_path / "model_sndr" / "tt"
    if change == "short":
        write_model_run(folder, codes[:-1])
    elif change == "range":
        write_model_run(folder, codes[:-1] + [16])
    elif change == "garbled":
        write_model_run(folder, codes[:-1] + ["1.5"])
    elif change == "no_sndr":
        write_model_run(folder, codes, log="cpu_s = 3\n")
    with pytest.raises(DatasheetError):
        model_spectrum(tmp_path)


def test_read_codes_counts(tmp_path):
    path = tmp_path / "sine_codes.txt"
    path.write_text("3\n" * SINE_SAMPLES)
    assert read_codes(path) == [3] * SINE_SAMPLES


def test_missing_inputs_fail_and_write_nothing(tmp_path, capsys):
    signoff, _ = make_run(tmp_path / "build")
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    (project / "signoff" / "kumlet.limits.toml").write_text(LIMITS)
    (project / "signoff" / "pending").write_text("kumlet:spec:sndr  the model is not built yet\n")
    out = tmp_path / "doc"
    assert main([str(tmp_path / "build"), "--run", "test run", "--out", str(out),
                 "--project", str(project)]) == 1
    assert "datasheet:" in capsys.readouterr().err
    assert not out.exists()
