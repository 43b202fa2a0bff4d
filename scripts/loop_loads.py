"""Phase margin of the loop bench with no load and with twice the buffer's gate load."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches" / "loop.sp"

# gate pairs of the reference buffer: 0, 0.5 and 1 pF
VARIANTS = {"0pf": 0, "0p5pf": 1, "1pf": 2}


def variant(pairs):
    lines = []
    for line in LOOP.read_text().splitlines():
        if line.startswith("xload"):
            continue
        lines.append(line)
        if line.startswith("* reference buffer input pair"):
            for pair in range(pairs):
                for side in (1, 2):
                    lines.append(f"xload{pair}{side} 0 VREF 0 0 sg13_hv_nmos w=10u l=5u ng=1 m=1"
                                 " as=3.4p ad=3.4p ps=20.68u pd=20.68u")
    return "\n".join(lines) + "\n"


def main():
    corners = sys.argv[1:] or ["tt"]
    folder = ROOT / "build" / "own"
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for corner in corners:
        for name, pairs in VARIANTS.items():
            deck = folder / f"loop_{name}.sp"
            deck.write_text(variant(pairs))
            run = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_own.py"), str(deck), "--corner", corner],
                                 capture_output=True, text=True)
            figures = [line for line in run.stdout.splitlines() if line.startswith(("pm_deg", "ugf_hz"))]
            print(f"{corner} {name}: {' '.join(figures) if figures else 'no figure'}")
            status |= run.returncode or not figures
    return status


if __name__ == "__main__":
    sys.exit(main())
