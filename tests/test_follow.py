# ------------------------------------------------------------------------------
# test_follow.py  log lines echoed while a command runs
# ------------------------------------------------------------------------------

import io
import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import follow  # noqa: E402

# Writes three conversion lines a second apart into a log that does not exist
# at the start, and prints a final line itself.
WRITER = """
import sys, time
path = sys.argv[1]
time.sleep(0.3)
with open(path, "w") as handle:
    for index in range(3):
        handle.write(f"conversion {index} code {100 + index}\\nnoise\\n")
        handle.flush()
        time.sleep(0.4)
print("figures at the end")
sys.exit(int(sys.argv[2]))
"""


class Stamped(io.StringIO):
    """Records the time of each write."""

    def __init__(self):
        super().__init__()
        self.times = []

    def write(self, text):
        self.times.append((time.monotonic(), text))
        return super().write(text)


def run(tmp_path, status=0, pattern="^conversion "):
    log = tmp_path / "run.log"
    stream = Stamped()
    code, matched = follow.follow([sys.executable, "-c", WRITER, str(log), str(status)], str(log), pattern,
                                  interval=0.05, stream=stream)
    return code, matched, stream


def test_lines_come_while_the_command_runs(tmp_path):
    code, matched, stream = run(tmp_path)
    assert code == 0 and matched == 3
    text = stream.getvalue()
    assert text.index("conversion 0 code 100") < text.index("conversion 2 code 102") < text.index("figures at the end")
    assert "noise" not in text
    stamps = [when for when, part in stream.times if part.startswith("conversion")]
    assert stamps[-1] - stamps[0] > 0.6


def test_failed_command_passes_its_status(tmp_path):
    code, matched, _ = run(tmp_path, status=3)
    assert code == 3 and matched == 3


def test_no_matching_line_fails(tmp_path):
    log = tmp_path / "run.log"
    assert follow.main(["--log", str(log), "--match", "^never", "--", sys.executable, "-c", WRITER,
                        str(log), "0"]) == 1


def test_replaced_file_is_read_again(tmp_path):
    path = tmp_path / "run.log"
    follower = follow.Follower(str(path))
    path.write_text("conversion old\n" * 5)
    assert len(follower.lines()) == 5
    path.unlink()
    path.write_text("conversion new\n")
    assert follower.lines() == ["conversion new"]


def test_stale_log_of_an_earlier_run_is_not_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("conversion 9 code 999\n")
    code, matched, stream = run(tmp_path)
    assert matched == 3 and "999" not in stream.getvalue()


def test_partial_line_waits(tmp_path):
    path = tmp_path / "run.log"
    follower = follow.Follower(str(path))
    path.write_text("conversion 1 co")
    assert follower.lines() == []
    with open(path, "a") as handle:
        handle.write("de 5\n")
    assert follower.lines() == ["conversion 1 code 5"]
