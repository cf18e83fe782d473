# ------------------------------------------------------------------
# test_plots.py  Datasheet curves from a run
# ------------------------------------------------------------------
from tatune.plots import main


def test_a_missing_run_fails(tmp_path):
    assert main([str(tmp_path / "no_run"), "--out", str(tmp_path), "--only", "response"]) == 1
    assert not (tmp_path / "response.png").exists()


def test_a_garbled_raw_file_fails(tmp_path):
    folder = tmp_path / "run" / "spec" / "noise"
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        (folder / corner).mkdir(parents=True)
        (folder / corner / "noise.raw").write_text("Title: not a raw file\n")
    assert main([str(tmp_path / "run"), "--out", str(tmp_path), "--only", "noise"]) == 1
