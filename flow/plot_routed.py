"""docs/plots/flow_routed.png: the routed logic block as the flow's final report draws it (all routing layers,
pins and the core's rows), reduced to 480 pixels and 32 colours so that it can be committed.
Made by:  build/venv/bin/python flow/plot_routed.py   (make flow-plot), after the flow has run (make flow)."""
import sys
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "flow" / "reports" / "asap7" / "zebra_logic" / "zebra" / "final_routing.webp.png"
TARGET = ROOT / "docs" / "plots" / "flow_routed.png"


def main():
    if not SOURCE.exists():
        sys.exit(f"plot_routed.py: no {SOURCE}: run the flow first (make flow)")
    image = Image.open(SOURCE).convert("RGB").resize((480, 480), Image.Resampling.LANCZOS)
    image.quantize(colors=32, method=Image.Quantize.MEDIANCUT).save(TARGET, optimize=True)
    print(f"{TARGET.relative_to(ROOT)}: {TARGET.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
