import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import link  # noqa: E402

# usage: python3 tests/cases/pi_tables_tt.py RUN/params.json "RUN NAME"
source, run = Path(sys.argv[1]), sys.argv[2]
params = link.Params.load(source)
if params.corner != "tt":
    raise SystemExit(f"{source} was fitted at {params.corner}, not at tt")
target = Path(__file__).with_suffix(".json")
target.write_text(json.dumps({
    "generated_by": f"tests/cases/pi_tables_tt.py from {source.name} of {run}",
    "pi_data_ps": [round(value, 2) for value in params.pi_data_ps],
    "pi_edge_ps": [round(value, 2) for value in params.pi_edge_ps],
}, indent=1) + "\n")
