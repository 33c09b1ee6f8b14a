import pytest

from jester_column.benches import level_shifter, sampling, views

GOOD = "delay_ns = 4.5\nstatic_na = 0.1\npowerup_ua = 0.02\n"


def test_post_without_signoff_dir_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert level_shifter.main([]) == 1


def test_post_reads_the_run_log(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text(GOOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert level_shifter.main([]) == 0


@pytest.mark.parametrize("text", ["", GOOD.replace("static_na = 0.1", "static_na = x"), GOOD + "delay_ns = 4.5\n"])
def test_post_refuses_a_bad_log(monkeypatch, tmp_path, capsys, text):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert level_shifter.main([]) == 1
    assert capsys.readouterr().err.startswith("level_shifter: ")


def test_post_without_a_log_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert sampling.main([]) == 1
    assert "no run.log" in capsys.readouterr().err


def test_deck_command_says_why_in_one_line(tmp_path, capsys):
    def refuse():
        raise sampling.SamplingBenchError("the sizing lacks 'x'")

    assert views.deck_command("sampling", refuse, (sampling.SamplingBenchError,)) == 1
    assert capsys.readouterr().err == "sampling: the sizing lacks 'x'\n"


def test_deck_command_names_what_it_wrote(tmp_path, capsys):
    path = tmp_path / "deck.sp"
    assert views.deck_command("sampling", lambda: path, (sampling.SamplingBenchError,)) == 0
    assert capsys.readouterr().out == f"wrote {path}\n"


def test_a_printing_post_prints_its_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = {"conversions": 8, "wrong_codes": 0}
    assert views.bench_main("cosim", [], None, (ValueError,), lambda folder: found, prints=True) == 0
    assert capsys.readouterr().out == "conversions = 8\nwrong_codes = 0\n"


def test_a_silent_post_prints_nothing(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert views.bench_main("sampling", [], None, (ValueError,), lambda folder: {"error_lsb": 0.1}) == 0
    assert capsys.readouterr().out == ""
