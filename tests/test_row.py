import shutil

from goucol import row

import synthetic


def test_row_prints_code_and_signature_last(tmp_path, capsys):
    assert row.main([str(synthetic.CASES / "row")]) == 0
    assert capsys.readouterr().out.split("\n")[-3:] == ["CODE = 123", "SIGNATURE = 127", ""]


def test_row_fails_without_a_finished_run(tmp_path, capsys):
    shutil.copytree(synthetic.CASES / "row", tmp_path / "row")
    shutil.rmtree(tmp_path / "row" / "test_mode" / "spec")
    assert row.main([str(tmp_path / "row")]) == 1
    assert "0 finished runs" in capsys.readouterr().err


def test_row_fails_on_a_log_without_the_figure(tmp_path, capsys):
    shutil.copytree(synthetic.CASES / "row", tmp_path / "row")
    for log in (tmp_path / "row" / "conversion").glob("spec/*/*/post.log"):
        log.write_text("error_lsb = 0.2\n")
    assert row.main([str(tmp_path / "row")]) == 1
    assert "no code" in capsys.readouterr().err
