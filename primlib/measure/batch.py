# ----------------------------------------------------------------------------
# batch.py    one ngspice run in batch mode
# ----------------------------------------------------------------------------

import subprocess
from pathlib import Path

SIMULATOR = "ngspice"


def run(deck, error, limit):
    """ngspice -b on a deck in its own folder; its output, or error on a failed or hung run.

    The output is also written beside the deck as a .log, for a run that fails.
    """
    deck = Path(deck)
    try:
        done = subprocess.run([SIMULATOR, "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True,
                              timeout=limit)
    except (OSError, subprocess.TimeoutExpired) as cause:
        raise error(f"{SIMULATOR} did not run on {deck}: {cause}") from cause
    deck.with_suffix(".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise error(f"{SIMULATOR} exited {done.returncode} on {deck}: {done.stderr.strip()[-400:]}")
    return done.stdout
