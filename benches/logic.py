"""The relay logic: cocotb cases on the typical model, and the reset test, both in Icarus."""
import argparse
from pathlib import Path

from sarcoilrelay import logic
from sarcoilrelay.spice import bench_main, cpu_seconds, own_cpu_seconds

PARAMETERS = Path("tests/cases/relay_typical.json")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt_0p70v_25c",
                        help="names the work folder only; the logic runs on the typical model")
    args = parser.parse_args()
    folder = Path("build/work") / args.corner / "logic"

    records = logic.run_cases(PARAMETERS, folder / "cases", list(logic.TESTS))
    failures, cycles = logic.reset_test(folder / "reset")
    records.append({"case": "reset", "passed": failures == 0,
                    "detail": f"{failures} unknown outputs in {cycles} cycles"})

    for entry in records:
        mark = "met " if entry["passed"] else "MISS"
        print(f"case {mark} {entry['case']}: {entry['detail']}")
    training = [entry["training_us"] for entry in records
                if entry["case"] == "write_read_training" and entry.get("training_us")]
    if not training:
        raise ValueError("the trained stack gave no training time")
    print(f"failures = {sum(not entry['passed'] for entry in records)}")
    print(f"cases = {len(records)}")
    print(f"training_us = {training[0]:.4g}")
    print(f"cpu_s = {cpu_seconds() + own_cpu_seconds():.4g}")
    return 0


if __name__ == "__main__":
    bench_main("logic", main)
