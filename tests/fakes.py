# Stand-in programs for the tests

import os


def on_path(tmp_path, monkeypatch, name, text):
    """Write a program of the given text into a folder put first on PATH, and return its path."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    program = folder / name
    program.write_text(text)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")
    return program
