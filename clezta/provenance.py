"""Clezta provenance: which tree a generated record was made from, for its header line."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit(root=ROOT):
    """The checkout's short commit, noting uncommitted changes to tracked files; 'unknown' outside git."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True).stdout.strip()
        return head + (" with uncommitted changes" if dirty else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
