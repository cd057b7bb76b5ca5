import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import phases  # noqa: E402

folder = os.environ.get("SIGNOFF_DIR")
if not folder:
    sys.exit("phases_post: SIGNOFF_DIR is not set; run this through signoff")
for name, value in phases.measure_file(pathlib.Path(folder) / "phases.txt").items():
    print(f"{name} = {value:.6g}")
