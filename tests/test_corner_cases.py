import json
import shutil

import pytest

from stolvo import corner_cases
from stolvo.corner_cases import ROOT, StaleCaseError, check_case, dependency_digest, stamped


def copy_tree(target):
    for path in corner_cases.dependency_paths():
        destination = target / path.relative_to(ROOT)
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, destination)
    return target


def case_file(folder, data):
    path = folder / "corner_tt.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("corner", corner_cases.CORNERS)
def test_stored_corner_data_matches_the_circuits_and_code(corner):
    data = check_case(corner_cases.CASES_FOLDER / f"corner_{corner}.json")
    assert data["corner"] == corner
    assert f"--corner {corner}" in data["made_by"]


def test_a_changed_circuit_makes_the_case_stale(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    path = case_file(tmp_path, stamped({"format": 1, "corner": "tt"}, "tt", dependency_digest(tree)))
    check_case(path, tree)
    netlist = tree / "circuits" / "driver_nn.sp"
    netlist.write_text(netlist.read_text().replace("nfin=", "nfin=1", 1))
    with pytest.raises(StaleCaseError, match="changed"):
        check_case(path, tree)


def test_a_changed_bench_script_makes_the_case_stale(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    path = case_file(tmp_path, stamped({"format": 1, "corner": "tt"}, "tt", dependency_digest(tree)))
    with open(tree / "stolvo" / "blocks.py", "a") as script:
        script.write("\n")
    with pytest.raises(StaleCaseError):
        check_case(path, tree)


def test_renaming_a_dependency_changes_the_digest(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    before = dependency_digest(tree)
    (tree / "circuits" / "slicer.sp").rename(tree / "circuits" / "slicer_renamed.sp")
    assert dependency_digest(tree) != before


def test_a_missing_dependency_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "benches" / "channel_lines.sp").unlink()
    with pytest.raises(StaleCaseError, match="channel_lines"):
        dependency_digest(tree)


@pytest.mark.parametrize("key", ["made_by", "depends_on", "depends_digest"])
def test_a_case_without_its_record_fails(tmp_path, key):
    data = stamped({"format": 1, "corner": "tt"}, "tt", dependency_digest())
    del data[key]
    with pytest.raises(StaleCaseError, match=key):
        check_case(case_file(tmp_path, data))


def test_a_garbled_case_fails(tmp_path):
    path = tmp_path / "corner_tt.json"
    path.write_text('{"format": 1, "corner": ')
    with pytest.raises(StaleCaseError, match="unreadable"):
        check_case(path)
    with pytest.raises(StaleCaseError, match="unreadable"):
        check_case(tmp_path / "corner_absent.json")


def test_stamping_refuses_data_of_another_corner():
    with pytest.raises(StaleCaseError, match="ss"):
        stamped({"format": 1, "corner": "tt"}, "ss", "0" * 64)


def test_the_bench_copy_is_read_and_not_the_block_runs_copy(tmp_path):
    bench = tmp_path / "spec" / "blocks" / "ss"
    (bench / "blocks").mkdir(parents=True)
    (bench / "corner_data.json").write_text("{}")
    (bench / "blocks" / "corner_data.json").write_text("{}")
    assert corner_cases.bench_corner_data(tmp_path, "ss") == bench / "corner_data.json"
    with pytest.raises(StaleCaseError, match="0 corner data"):
        corner_cases.bench_corner_data(tmp_path, "tt")
