import argparse
import os
import shutil
import sys
from pathlib import Path

# Stands in for bench/model_blocks.py in the tests: copies the file that
# PARAMETERS_CASE names into --out, or fails where it is "fail".
parser = argparse.ArgumentParser()
parser.add_argument("--out", required=True)
out = Path(parser.parse_args().out)
case = os.environ["PARAMETERS_CASE"]
print("blocks_figure = 1")
if case == "fail":
    sys.exit(1)
out.mkdir(parents=True, exist_ok=True)
shutil.copy(Path(__file__).parent / case, out / "parameters.json")
