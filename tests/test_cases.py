import shutil

import pytest

from heacal import cases


def test_committed_cases_read():
    carry, over = cases.dc_inputs()
    assert len(carry) == 8 and 481.28 in carry
    assert over == ((537.6, 1023), (-537.6, 0))
    assert cases.model_sine()["samples"] == 4096
    sets = cases.controller_sets()
    assert sets[0]["seed"] is None and sets[3]["seed"] == 2
    assert [row["saturates"] for row in sets].count(True) == 2
    assert len(cases.controller_inputs()) == 8


def test_reset_points_are_what_the_generator_writes(tmp_path):
    target = tmp_path / "reset_points.csv"
    cases.write_reset_points(target)
    assert target.read_text() == (cases.FOLDER / "reset_points.csv").read_text()


@pytest.fixture
def folder(tmp_path):
    for path in cases.FOLDER.glob("*.csv"):
        shutil.copy(path, tmp_path)
    return tmp_path


@pytest.mark.parametrize("reader", [cases.dc_inputs, cases.model_sine, cases.controller_sets,
                                    cases.controller_inputs, cases.reset_points])
def test_missing_case_file_fails(folder, reader):
    for path in folder.glob("*.csv"):
        path.unlink()
    with pytest.raises(FileNotFoundError, match="is missing"):
        reader(folder)


@pytest.mark.parametrize("name, edit", [
    ("dc_inputs.csv", lambda text: text.replace("input_lsb,expected_code", "input,expected_code")),
    ("dc_inputs.csv", lambda text: text.replace("255.5,", "255.5x,")),
    ("dc_inputs.csv", lambda text: text.replace("537.6,1023", "537.6")),
    ("dc_inputs.csv", lambda text: "\n".join(line for line in text.splitlines() if "1023" not in line and ",0" not in line)),
    ("model_sine.csv", lambda text: text + "4096,-0.5,500e3,0.49,2\n"),
    ("controller_sets.csv", lambda text: text.replace(",no,yes", ",no,perhaps")),
    ("controller_inputs.csv", lambda text: text.split("input_lsb")[0] + "input_lsb\n"),
    ("reset_points.csv", lambda text: text.replace("cal_en,", "", 1)),
])
def test_garbled_case_file_fails(folder, name, edit):
    path = folder / name
    path.write_text(edit(path.read_text()))
    reader = {"dc_inputs.csv": cases.dc_inputs, "model_sine.csv": cases.model_sine,
              "controller_sets.csv": cases.controller_sets, "controller_inputs.csv": cases.controller_inputs,
              "reset_points.csv": cases.reset_points}[name]
    with pytest.raises(ValueError, match="case file|dc_inputs|model_sine"):
        reader(folder)
