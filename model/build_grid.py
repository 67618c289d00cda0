"""Write the model's grid file from a grid characterisation run (make characterise)."""

import argparse
import csv
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import grid_bench  # noqa: E402
import petlux_grid as g  # noqa: E402
import petlux_model as m  # noqa: E402


def read_point(folder, corner):
    """One grid point: its block parameters and the loop's rates."""
    params = m.load_params(os.path.join(folder, "model_params.json"))
    with open(os.path.join(folder, "grid_rates.csv"), encoding="utf-8") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != len(grid_bench.GRID_LOOPS):
        raise m.ParameterError(f"{corner}: expected {len(grid_bench.GRID_LOOPS)} loop rates")
    data = m.params_to_dict(params)
    data["process"] = grid_bench.process_of(corner)
    data["loop_currents_a"] = [float(row["current_a"]) for row in rows]
    data["loop_rates_hz"] = [float(row["rate_loop_hz"]) for row in rows]
    return data


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", help="the grid run's folder, build/signoff/petlux_grid")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", default=g.GRID_FILE)
    args = parser.parse_args()

    base = os.path.join(args.run, "spec", "grid")
    corners = sorted(os.listdir(base)) if os.path.isdir(base) else []
    if not corners:
        print(f"no grid points in {base}", file=sys.stderr)
        return 1
    try:
        points = [read_point(os.path.join(base, corner), corner) for corner in corners]
        data = {
            "generated_by": "model/build_grid.py from the grid run of make grid "
                            f"(characterise/petlux_grid.toml) on commit {args.commit}; "
                            "do not edit",
            "points": points,
        }
        # the model's own checks on what it will load
        g.grid_from_dict(json.loads(json.dumps(data)))
    except (m.ParameterError, ValueError, OSError) as err:
        print(f"grid not written: {err}", file=sys.stderr)
        return 1
    with open(args.out, "w", encoding="utf-8") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")
    print(f"{len(points)} grid points written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
