import sys

from phase_adc import ngspice, production, trim


def main():
    folder = ngspice.work_folder()
    delays, offset = production.measure_curve(folder)
    for code, delay in enumerate(delays):
        print(f"code {code:2d}: {delay:7.3f} ns")
    (folder / "trim_curve.txt").write_text("# code delay_ns, CLK16 pin to DLY_OUT\n" +
                                          "".join(f"{code} {delay:.4f}\n" for code, delay in enumerate(delays)))

    result = trim.figures(delays)
    for line in trim.figure_lines(result):
        print(line)
    if result.negative_steps:
        print(f"negative steps at codes {list(result.negative_steps)}", file=sys.stderr)
    print(f"delay_0_ns = {delays[0]:.3f}")
    print(f"delay_16_ns = {delays[16]:.3f}")
    print(f"delay_31_ns = {delays[31]:.3f}")
    print(f"offset_ns = {offset:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
