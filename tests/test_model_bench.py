# ------------------------------------------------------------------------------
# test_model_bench.py  failure paths of the model bench
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert model.main(["--params", str(tmp_path / "none.txt"), "--folder", str(tmp_path / "run")]) == 1
    assert "error:" in capsys.readouterr().err


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text((ROOT / "tests" / "cases" / "model_params_ideal.txt").read_text().replace("ron_ohm ", "ron "))
    assert model.main(["--params", str(path), "--folder", str(tmp_path / "run")]) == 1


@pytest.mark.parametrize("text", ["", "0.1\n", "0.1 512\n0.2 -1\n", "0.1 512\n0.2 five\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(model.Failed):
        model.read_pairs(path)


def test_record_reads_inputs_and_codes(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("-0.5 300\n0.25 620\n")
    inputs, codes = model.read_pairs(path)
    assert list(inputs) == [-0.5, 0.25]
    assert list(codes) == [300, 620]


def test_agreement_without_signoff_settings_fails(monkeypatch, capsys):
    import agree
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert agree.main([]) == 1
    assert "error:" in capsys.readouterr().err
