"""Stand-in bench for the crossing runner's tests: prints what its first argument names, from the header
that the runner points it at."""
import os
import sys
from pathlib import Path

mode = sys.argv[1]
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
temp = [line.split()[1] for line in header.splitlines() if line.startswith(".temp")][0]
if mode == "good":
    print("# a comment = 3")
    print(f"alpha = {temp}")
    print(f"beta = {os.environ['SIGNOFF_VDD']}")
elif mode == "missing":
    print(f"alpha = {temp}")
elif mode == "garbled":
    print("alpha = 1.5")
    print("beta = 0.66.5")
elif mode == "crash":
    print("alpha = 1.5")
    raise SystemExit(3)
