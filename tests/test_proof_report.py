# ---------------------------------------------------------------------------
# test_proof_report.py    frames of a make proof run
# ---------------------------------------------------------------------------
from mintree import proof_report

GOOD = """frame 2: expected 0, got ready 0
frame 3: expected 7, got ready 7
correct_frames = 2
supply_ua = 41.5
"""


def run(tmp_path, name, text):
    folder = tmp_path / name
    folder.mkdir()
    if text is not None:
        (folder / "post.log").write_text(text)
    return str(folder)


def test_every_frame_right(tmp_path, capsys):
    assert proof_report.main([run(tmp_path, "a", GOOD), run(tmp_path, "b", GOOD)]) == 0
    out = capsys.readouterr().out
    assert "frame 3: expected 7, got ready 7" in out and "supply_ua = 41.5" in out


def test_one_wrong_frame_fails(tmp_path):
    wrong = GOOD.replace("got ready 7", "got ready 6").replace("correct_frames = 2", "correct_frames = 1")
    assert proof_report.main([run(tmp_path, "a", GOOD), run(tmp_path, "b", wrong)]) == 1
    assert proof_report.main([run(tmp_path, "c", wrong), run(tmp_path, "d", GOOD)]) == 1


def test_missing_or_garbled_log_fails(tmp_path, capsys):
    assert proof_report.main([run(tmp_path, "a", None)]) == 1
    assert "no post-processing log" in capsys.readouterr().err
    assert proof_report.main([run(tmp_path, "b", "correct_frames = 0\n")]) == 1
    assert proof_report.main([run(tmp_path, "c", GOOD.replace("= 2", "= two"))]) == 1
    assert proof_report.main([run(tmp_path, "d", GOOD.replace("correct_frames = 2\n", ""))]) == 1
    assert proof_report.main([]) == 2
