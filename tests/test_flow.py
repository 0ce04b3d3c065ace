import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# stands in for the stock flow's Makefile: records the scratch folder it was given, then fails
MAKEFILE = """\
%:
\t@echo "$$TMPDIR" > "$$SIGNOFF_DIR/tmpdir.txt"
\t@test -d "$$TMPDIR"
\t@exit 1
"""


def test_flow_scratch_folder_is_short_and_removed(tmp_path):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(MAKEFILE)
    work = tmp_path / "work"
    inherited = tmp_path / ("long" * 30)
    inherited.mkdir()
    env = dict(os.environ, FLOW_HOME=str(flow_home), SIGNOFF_DIR=str(work), TMPDIR=str(inherited))
    result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], capture_output=True, text=True, env=env)
    assert result.returncode == 1
    assert "the stock flow failed" in result.stderr
    scratch = (work / "tmpdir.txt").read_text().strip()
    assert scratch.startswith("/tmp/flow.") and len(scratch) < 20
    assert not Path(scratch).exists()
