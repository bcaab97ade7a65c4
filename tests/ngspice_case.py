import re
import subprocess


def run_case(folder, text, edits=()):
    # Writes a case deck with each (old, new) edit made once, runs ngspice on it
    # in folder and returns its standard output.
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def bench_excerpt(path, pattern):
    # The one block of a bench deck that matches pattern, for a case to run in place of a marker
    found = re.findall(pattern, path.read_text(), re.MULTILINE | re.DOTALL)
    assert len(found) == 1, found
    return found[0].rstrip("\n")
