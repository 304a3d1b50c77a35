import os

import pytest


@pytest.fixture
def put_tool(tmp_path, monkeypatch):
    """Put a stand-in shell script for a tool first on PATH; returns its folder."""
    tools = tmp_path / "tools"
    tools.mkdir()

    def put(name, script):
        path = tools / name
        path.write_text(script)
        path.chmod(0o755)
        monkeypatch.setenv("PATH", str(tools) + os.pathsep + os.environ["PATH"])
        return tools

    return put


def lines_in(log):
    """Lines that a stand-in wrote to its log, 0 when it never ran."""
    return len(log.read_text().splitlines()) if log.exists() else 0
