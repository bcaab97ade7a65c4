#!/usr/bin/env python3
import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sine import default_file, fail, read_record  # noqa: E402


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR")
    parser = argparse.ArgumentParser(description="Plot of the integrator outputs from the sine transient.")
    parser.add_argument("--file", default=default_file(), help="wrdata file (default $SIGNOFF_DIR/sine.dat)")
    parser.add_argument("--out", default=os.path.join(folder, "sine.png") if folder else None,
                        help="PNG to write (default $SIGNOFF_DIR/sine.png)")
    args = parser.parse_args(argv)
    if not args.out:
        fail("no --out given and SIGNOFF_DIR is not set")

    record = read_record(args.file)
    time = record["time"] * 1e6
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(time, record["outp"], label="outp", linewidth=1)
    axes.plot(time, record["outn"], label="outn", linewidth=1)
    axes.plot(time, (record["outp"] + record["outn"]) / 2, label="common mode", linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), ncol=3, frameon=False)
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)
    plt.close(figure)


if __name__ == "__main__":
    main()
