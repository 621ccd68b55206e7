# ---------------------------------------------------------------------------
# cpu.py   CPU minutes of a deck from its run log
# ---------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path


def main():
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    seconds = re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)", log.read_text(errors="replace"))
    if not seconds:
        sys.exit(f"{log}: no analysis time; the deck needs 'rusage time' after its run")
    print(f"cpu_min = {float(seconds[-1]) / 60:.4f}")


if __name__ == "__main__":
    main()
