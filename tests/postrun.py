# ---------------------------------------------------------------------------
# postrun.py    runs the post-processing as a bench would
# ---------------------------------------------------------------------------
from mintree import post


def run_post(capsys, bench, folder):
    """Exit code, printed figures, and the printed text with the errors."""
    code = post.main([bench, str(folder)])
    out = capsys.readouterr()
    figures = {}
    for line in out.out.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = float(value)
    return code, figures, out.out + out.err
