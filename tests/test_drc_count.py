import drc_count

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <items>
{items}
 </items>
</report-database>
"""


def write_report(path, rules):
    items = "\n".join(f"  <item><category>'{rule}'</category><cell>top</cell></item>" for rule in rules)
    path.write_text(REPORT.format(items=items))
    return str(path)


def test_counts_by_rule(tmp_path):
    found = drc_count.violations(write_report(tmp_path / "a.lyrdb", ["M1.b", "M1.b", "V1.c"]))
    assert found == {"M1.b": 2, "V1.c": 1}


def test_clean_reports_pass(tmp_path, capsys):
    paths = [write_report(tmp_path / f"{name}.lyrdb", []) for name in ("main", "maximal")]
    assert drc_count.main(paths) == 0
    assert "0 violations" in capsys.readouterr().out


def test_any_violation_fails(tmp_path):
    paths = [write_report(tmp_path / "main.lyrdb", []), write_report(tmp_path / "maximal.lyrdb", ["TGO.f"])]
    assert drc_count.main(paths) == 1


def test_missing_report_fails(tmp_path):
    assert drc_count.main([str(tmp_path / "none.lyrdb")]) == 1
