"""What the tests of the post scripts share: reading the figures they print and the one line of a failure."""

import re

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?|nan)$")


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed line {line!r}"
        values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def fails(result, program, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"{program}: ")
    assert re.search(reason, lines[0]), lines[0]


def in_process(monkeypatch, capsys, main, arguments):
    """A runner of a post script's main in this process, for the many small variants."""
    import subprocess
    from pathlib import Path

    root = Path(__file__).resolve().parents[1]

    def run(signoff_dir, cwd=root, **options):
        monkeypatch.chdir(cwd)
        monkeypatch.setenv("SIGNOFF_DIR", str(signoff_dir))
        capsys.readouterr()
        code = main(arguments(**options))
        out, err = capsys.readouterr()
        return subprocess.CompletedProcess([], code, out, err)

    return run
