import json
import os

import pytest

from doc import tables


def run_folder(root, bench, corner, start, end):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, time in (("run.log.cmd", start), ("run.log", end)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (time, time))


def test_minutes_sum_samples_of_a_corner(tmp_path):
    run_folder(tmp_path, "cal", "tt_1v80_27_sample_1", 1000, 1120)
    run_folder(tmp_path, "cal", "tt_1v80_27_sample_2", 1000, 1060)
    run_folder(tmp_path, "gain", "ss_1v62_95_vicm_0.4", 2000, 2030)
    run_folder(tmp_path, "cm", "ff_1v98_m40_sample_1", 3000, 3030)
    run_folder(tmp_path, "cm", "ff_1v98_m40_vicm_0.4_sample_2", 3000, 3090)
    run_folder(tmp_path, "cm", "ff_1v98_m40_vicm_0.6_sample_2", 3000, 3120)
    table = tables.minutes(tmp_path / "spec")
    assert table["cal"]["tt_1v80_27"] == pytest.approx((3.0, 2))
    assert table["gain"]["ss_1v62_95"] == pytest.approx((0.5, 1))
    assert table["cm"] == {"ff_1v98_m40": pytest.approx((4.0, 3))}


def test_minutes_fail_without_a_command_file(tmp_path):
    run_folder(tmp_path, "cal", "tt_1v80_27", 1000, 1120)
    (tmp_path / "spec/cal/tt_1v80_27/run.log.cmd").unlink()
    with pytest.raises(ValueError):
        tables.minutes(tmp_path / "spec")


def test_faults_count_their_benches_and_whole_time(tmp_path):
    fault = tmp_path / "faults" / "comparator_stuck"
    fault.mkdir(parents=True)
    for name, time in (("patch.log.cmd", 900), ("patch.log", 905)):
        (fault / name).write_text("x\n")
        os.utime(fault / name, (time, time))
    run_folder(fault / "run", "tb", "tt_1v80_27", 1000, 1360)
    (tmp_path / "faults" / "pair_well_on_supply").mkdir()
    (tmp_path / "faults" / "pair_well_on_supply" / "run.log.cmd").write_text("x\n")
    os.utime(tmp_path / "faults" / "pair_well_on_supply" / "run.log.cmd", (100, 100))
    (tmp_path / "faults" / "pair_well_on_supply" / "run.log").write_text("x\n")
    os.utime(tmp_path / "faults" / "pair_well_on_supply" / "run.log", (160, 160))
    table = dict((name, (benches, whole)) for name, benches, whole in tables.faults(tmp_path))
    assert table["comparator_stuck"][0]["tb"]["tt_1v80_27"] == pytest.approx((6.0, 1))
    assert table["comparator_stuck"][1] == pytest.approx(7.6667, rel=1e-3)
    assert table["pair_well_on_supply"] == ({}, pytest.approx(1.0))
    text = tables.faults_markdown(tables.faults(tmp_path))
    assert "| comparator_stuck | tb at tt_1v80_27 | 6.00 | 7.67 |" in text
    assert "| pair_well_on_supply | no bench | 0.00 | 1.00 |" in text


def test_faults_fail_without_folders_or_command_files(tmp_path):
    with pytest.raises(ValueError):
        tables.faults(tmp_path)
    (tmp_path / "faults" / "comparator_stuck").mkdir(parents=True)
    (tmp_path / "faults" / "comparator_stuck" / "patch.log").write_text("x\n")
    with pytest.raises(ValueError):
        tables.faults(tmp_path)


def report(items, notes=()):
    return {"checks": {"spec": {"items": items, "notes": list(notes)}}}


def test_results_read_met_missed_and_not_built():
    table = tables.rows(report([
        {"name": "gain", "status": "pass", "text": "3.93 (at least 3.84, at most 4.16) at tt_1v80_27 vicm=0.6; 8 values"},
        {"name": "output_cm", "status": "fail", "text": "131 mV (at most 15) at ss_1v62_m40 sample 8; 32 values"},
        {"name": "flow_hold", "status": "fail", "text": "there is no [[bench]] named flow yet"},
        {"name": "pending/offset", "status": "fail", "text": "nothing fails under the pending row"},
    ], ["stretch row noise_stretch, missed on the schematic: 166.5 nV/rtHz (at most 130) at ss_1v62_95; 4 values"]))
    assert table == [
        ("gain", "at least 3.84, at most 4.16", "3.93", "tt_1v80_27 vicm=0.6", "met", "extracted core"),
        ("output_cm", "at most 15", "131 mV", "ss_1v62_m40 sample 8", "missed", "schematic"),
        ("flow_hold", "", "", "", "not built", ""),
        ("noise_stretch", "at most 130", "166.5 nV/rtHz", "ss_1v62_95", "stretch, missed", "extracted core"),
    ]


def test_results_name_the_model_and_logic_sources():
    table = tables.rows(report([
        {"name": "model_agreement", "status": "pass", "text": "1 codes (at most 1) at ss_1v62_m40; 4 values"},
        {"name": "flow_hold", "status": "pass", "text": "0.207 ns (at least 0) at tt_1v80_27; 1 values"},
    ]))
    assert [row[5] for row in table] == ["model and schematic", "routed logic"]
    text = tables.results_rst(table)
    assert "   * - model_agreement\n     - at most 1\n     - 1 codes\n     - ss_1v62_m40\n     - met" in text


def test_results_fail_on_an_unread_row():
    with pytest.raises(ValueError):
        tables.rows(report([{"name": "gain", "status": "fail", "text": "ngspice crashed"}]))
    with pytest.raises(KeyError):
        tables.rows(json.loads('{"checks": {}}'))


def test_mismatch_summary_takes_the_largest_in_either_order():
    from doc import mismatch
    assert mismatch.summary([1.0, 3.0, 2.0]) == pytest.approx((3, 2.0, 1.0, 3.0))
    assert mismatch.summary([3.0, 1.0, 2.0])[3] == 3.0
    assert mismatch.summary([-40.0, -60.0])[3] == -40.0


def test_mismatch_table_fails_on_a_missing_row(tmp_path):
    from doc import mismatch
    with pytest.raises(ValueError):
        mismatch.table("tt_1v80_27", {"offset": [(1.0, "uV"), (2.0, "uV")]})
    with pytest.raises(ValueError):
        mismatch.summary([1.0])


def test_results_read_a_stretch_row_measured_on_the_layout():
    table = tables.rows(report([], ["stretch row core_area, measured: 85280.83 um2 (no limit) at the bounding box of sda_core"]))
    assert table == [("core_area", "no limit", "85280.83 um2", "the bounding box of sda_core", "stretch, measured", "layout")]


def tail_run(folder, values, table=None):
    folder.mkdir(exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"output_cm,ss_1v62_m40 sample 1,3.0,mV,schematic"]
    lines += [f"output_cm_tail,ss_1v62_m40 vicm=0.4 sample {index},{value},mV,schematic" for index, value in enumerate(values, 1)]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "table.md").write_text(table or "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                                     "|---|---|---|---|---|---|---|---|\n"
                                     "| every one of 200 samples | at most 15 | 16.5 | mV | sample 80 | 1.5 | 16.5 | missed on the schematic |\n")
    return folder


def test_cm_tail_lists_the_largest_samples_in_either_order(tmp_path):
    from doc import cm_tail
    values = [1.0] * 200
    values[79], values[5] = 16.5, 12.25
    found = cm_tail.read_values(tail_run(tmp_path / "a", values) / "values.csv")
    assert [value for _, value, _ in cm_tail.largest(found)[:3]] == [16.5, 12.25, 1.0]
    assert cm_tail.largest(found)[0][0].endswith("sample 80")
    found = cm_tail.read_values(tail_run(tmp_path / "b", values[::-1]) / "values.csv")
    assert cm_tail.largest(found)[0] == ("ss_1v62_m40 vicm=0.4 sample 121", 16.5, "mV")
    assert cm_tail.read_table(tmp_path / "a" / "table.md")[1][-1] == "missed on the schematic"


def test_cm_tail_fails_on_a_short_or_garbled_record(tmp_path):
    from doc import cm_tail
    with pytest.raises(ValueError, match="199 samples"):
        cm_tail.read_values(tail_run(tmp_path / "short", [1.0] * 199) / "values.csv")
    with pytest.raises(ValueError, match="not a table"):
        cm_tail.read_table(tail_run(tmp_path / "empty", [1.0] * 200, table="no table\n") / "table.md")
    with pytest.raises(ValueError, match="ragged"):
        cm_tail.read_table(tail_run(tmp_path / "ragged", [1.0] * 200, table="| Row | Status |\n|---|---|\n| a | b | c |\n") / "table.md")
    with pytest.raises(ValueError):
        (tmp_path / "bad").mkdir()
        (tmp_path / "bad" / "values.csv").write_text("row,where,value,unit\noutput_cm_tail,s,abc,mV\n")
        cm_tail.read_values(tmp_path / "bad" / "values.csv")
    with pytest.raises(SystemExit, match="cm_tail"):
        cm_tail.main(["--heading", "x", str(tmp_path / "missing")])
