#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# follow.py  runs a command and echoes a log's lines as they come
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
import threading
import time


class Follower:
    """Reads the lines added to a file since the last call. The file may not
    exist yet, and a file that shrinks or is replaced is read again from its
    start."""

    def __init__(self, path):
        self.path = path
        self.inode = None
        self.offset = 0
        self.partial = ""

    def lines(self):
        try:
            status = os.stat(self.path)
        except FileNotFoundError:
            return []
        if status.st_ino != self.inode or status.st_size < self.offset:
            self.inode, self.offset, self.partial = status.st_ino, 0, ""
        with open(self.path, errors="replace") as handle:
            handle.seek(self.offset)
            text = self.partial + handle.read()
            self.offset = handle.tell()
        complete = text.split("\n")
        self.partial = complete.pop()
        return complete


def follow(command, log, pattern, interval=0.5, stream=sys.stdout):
    """Run command; print each line of log that matches pattern while it
    runs, then the command's own output. Returns the exit status and the
    number of lines that matched."""
    matcher = re.compile(pattern)

    # A log left by an earlier run would be echoed before the command
    # replaces it, so it is removed first.
    if os.path.exists(log):
        os.remove(log)
    follower = Follower(log)
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = []

    # The command's output is drained by a thread, so a full pipe never
    # stalls it while the log is polled.
    reader = threading.Thread(target=lambda: output.extend(process.stdout), daemon=True)
    reader.start()

    matched = 0
    while True:
        finished = process.poll() is not None
        for line in follower.lines():
            if matcher.search(line):
                print(line, file=stream, flush=True)
                matched += 1
        if finished:
            break
        time.sleep(interval)
    reader.join()
    for line in follower.partial.splitlines():
        if matcher.search(line):
            print(line, file=stream, flush=True)
            matched += 1
    stream.write("".join(output))
    stream.flush()
    return process.returncode, matched


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a command and print a log's matching lines as they come.")
    parser.add_argument("--log", required=True, help="file that the command writes")
    parser.add_argument("--match", required=True, help="regular expression of the lines to print")
    parser.add_argument("--least", type=int, default=1, help="fewest matching lines of a good run")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- COMMAND ...")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command")
    try:
        status, matched = follow(command, args.log, args.match)
    except OSError as error:
        print(f"follow: {error}", file=sys.stderr)
        return 1
    if status != 0:
        print(f"follow: {command[0]} exited with {status}", file=sys.stderr)
        return status
    if matched < args.least:
        print(f"follow: {args.log} gave {matched} lines matching '{args.match}', fewer than {args.least}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
