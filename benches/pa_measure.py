#!/usr/bin/env python3
"""Per-code power, harmonics, crest and efficiency from the pa bench's windows."""

import glob
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import whole_measure as wm  # noqa: E402


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    paths = glob.glob(os.path.join(folder, "window_code*"))
    if not paths:
        print(f"pa_measure: no window_code* in {folder}", file=sys.stderr)
        return 1
    rows = []
    try:
        for path in paths:
            code = int(re.search(r"window_code(\d+)$", path).group(1))
            figures = wm.window_figures(wm.read_window(path))
            rows.append((code, figures))
    except (wm.MeasureError, AttributeError) as error:
        print(f"pa_measure: {error}", file=sys.stderr)
        return 1
    previous = None
    for code, figures in sorted(rows, key=lambda row: row[0]):
        print(f"pout_dbm_c{code} = {figures['pout_dbm']:.3f}")
        print(f"h2_dbc_c{code} = {figures['h2_dbc']:.2f}")
        print(f"h3_dbc_c{code} = {figures['h3_dbc']:.2f}")
        print(f"crest_db_c{code} = {figures['crest_db']:.3f}")
        print(f"efficiency_pct_c{code} = {figures['efficiency_pct']:.2f}")
        if previous is not None and code == previous[0] + 1:
            print(f"step_db_c{code} = {figures['pout_dbm'] - previous[1]:.3f}")
        previous = (code, figures["pout_dbm"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
