# ----------------------------------------------------------------------------
# test_crossing_table.py  table of the crossing runs
# ----------------------------------------------------------------------------

import json

import pytest

import crossing_table


def make_run(folder, items, rows):
    (folder / "spec").mkdir(parents=True)
    report = {"verdict": "FAIL", "checks": {"spec": {"items": items}}}
    (folder / "report.json").write_text(json.dumps(report))
    lines = ["row,where,value,unit,netlist"] + [",".join(row) for row in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_table_keeps_failures_and_missing_figures(tmp_path):
    items = [
        {"name": "wakeup", "status": "fail", "text": "61 us (at most 50) at ss_bcs"},
        {"name": "idd_pd", "status": "fail", "text": "not measured at ff_hot_lv"},
        {"name": "corners", "status": "pass", "text": "ss_bcs, ff_hot_lv"},
    ]
    make_run(tmp_path / "run", items, [("wakeup", "ss_bcs", "61.0", "us", "layout"),
                                      ("wakeup", "ff_hot_lv", "12.5", "us", "layout")])
    values = crossing_table.read_values(tmp_path / "run" / "spec" / "values.csv")
    report = json.loads((tmp_path / "run" / "report.json").read_text())
    out = tmp_path / "table.rst"
    crossing_table.write_table(values, crossing_table.spec_items(report), ["ss_bcs", "ff_hot_lv"],
                               report["verdict"], "abc1234", out)
    text = out.read_text()
    assert "61 us" in text and "12.5 us" in text
    assert "fail: 61 us (at most 50) at ss_bcs" in text
    assert text.count("not measured") >= 2
    assert "SIGNOFF FAIL" in text and "abc1234" in text
    assert "   * - corners" not in text


def test_report_without_spec_check_fails(tmp_path):
    with pytest.raises(SystemExit):
        crossing_table.spec_items({"checks": {}})
