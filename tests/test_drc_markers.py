import pytest

from stolvo import drc_markers


def database(items):
    body = "".join(f"<item><tags/><category>{rule}</category><cell>{cell}</cell>"
                   "<values><value>box: (0,0;1,1)</value></values></item>" for rule, cell in items)
    return f'<?xml version="1.0" encoding="utf-8"?><report-database><items>{body}</items></report-database>'


def test_markers_sorted_by_cause(tmp_path):
    path = tmp_path / "markers.lyrdb"
    path.write_text(database([("'LIG.S.4'", "DFFHQx4_ASAP7_75t_R"), ("'V2.AUX.2'", "stolvo_logic"),
                              ("'V4.AUX.2'", "stolvo_logic"), ("'GATE.S.1'", "stolvo_logic"),
                              ("'  '", "stolvo_logic"), ("'M4.S.3'", "stolvo_logic")]))
    counts = drc_markers.by_cause(drc_markers.read_markers(path))
    assert counts[drc_markers.KIT_CELL] == {"LIG.S.4": 1}
    assert counts[drc_markers.STRAP_VIA] == {"V2.AUX.2": 1, "V4.AUX.2": 1}
    assert counts[drc_markers.FILLER] == {"GATE.S.1": 1}
    assert counts[drc_markers.ROUTING] == {"(unnamed)": 1, "M4.S.3": 1}


def test_a_strap_rule_in_a_grid_via_cell_counts_as_the_strap():
    assert drc_markers.cause("V5.M6.AUX.2", "VIA_VIA56") == drc_markers.STRAP_VIA
    assert drc_markers.cause("V1.S.4", "DFFHQx4_ASAP7_75t_R:r0") == drc_markers.KIT_CELL
    assert drc_markers.cause("V1.S.4", "stolvo_logic") == drc_markers.ROUTING


def test_design_count_printed(tmp_path, capsys):
    path = tmp_path / "markers.lyrdb"
    path.write_text(database([("'LIG.S.4'", "DFFHQx4_ASAP7_75t_R"), ("'M4.S.3'", "stolvo_logic"),
                              ("'M5.S.5'", "stolvo_logic")]))
    assert drc_markers.main([str(path), "--latchup", "0"]) == 0
    printed = capsys.readouterr().out
    assert "markers = 3" in printed
    assert "design_markers = 2" in printed
    assert "kit_exception_markers = 1" in printed


def test_missing_database_fails(tmp_path):
    assert drc_markers.main([str(tmp_path / "none.lyrdb"), "--latchup", "0"]) == 1


def test_garbled_database_fails(tmp_path):
    path = tmp_path / "markers.lyrdb"
    path.write_text("<report-database><items><item>")
    with pytest.raises(drc_markers.MarkerError, match="not a marker database"):
        drc_markers.read_markers(path)


def test_database_without_items_fails(tmp_path):
    path = tmp_path / "markers.lyrdb"
    path.write_text("<report-database><categories/></report-database>")
    with pytest.raises(drc_markers.MarkerError, match="no marker list"):
        drc_markers.read_markers(path)


def test_marker_without_cell_fails(tmp_path):
    path = tmp_path / "markers.lyrdb"
    path.write_text("<report-database><items><item><category>'X'</category></item></items></report-database>")
    with pytest.raises(drc_markers.MarkerError, match="without a rule or a cell"):
        drc_markers.read_markers(path)
