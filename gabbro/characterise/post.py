"""The run log that a signoff post step reads."""

import os
import sys


def run_log(step):
    """(path, text) of run.log in $SIGNOFF_DIR; a missing folder or file ends the step with an error."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{step}: SIGNOFF_DIR is not set")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            return path, log.read()
    except OSError as error:
        sys.exit(f"{step}: {path}: {error}")
