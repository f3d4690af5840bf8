"""Write the bench clocks as PWL sources with every edge listed.

clock.inc runs 700 us at 50 % duty, clock_long.inc runs 4 ms for the slow recovery benches, and
clock_duty.inc places each falling edge at {duty} of the period, a parameter of the deck.
"""

from pathlib import Path

START_US = 5
PERIOD_US = 50
EDGE_NS = 1
STOP_US = 700
LONG_STOP_US = 4000
HEADER = [
    "* The edges are listed one by one because the breakpoints that ngspice computes for a PULSE",
    "* source made gear stop with 'timestep too small' at chopper edges.",
]


def microseconds(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def edges(stop_us, duty=None):
    """PWL points from 0 V, rising at START_US + k PERIOD_US and falling half a period (or duty) later."""
    edge = EDGE_NS / 1000
    points = ["0 0"]
    period = 0
    while START_US + period * PERIOD_US < stop_us:
        rise = START_US + period * PERIOD_US
        points.append(f"+ {rise}u 0 {microseconds(rise + edge)}u {{vdd}}")
        if duty is None:
            fall = rise + PERIOD_US / 2
            if fall < stop_us:
                points.append(f"+ {microseconds(fall)}u {{vdd}} {microseconds(fall + edge)}u 0")
        else:
            points.append(f"+ {{{rise}u+{duty}*{PERIOD_US}u}} {{vdd}} {{{microseconds(rise + edge)}u+{duty}*{PERIOD_US}u}} 0")
        period += 1
    return points


def source(points):
    return ["VCLK clk_src 0 PWL(" + points[0], *points[1:], "+ )"]


def main():
    folder = Path(__file__).parent
    files = {
        "clock.inc": ([f"* Written by benches/clock_edges.py. 20 kHz, 1 ns edges, first rising edge at {START_US} us."],
                      edges(STOP_US)),
        "clock_long.inc": ([f"* Written by benches/clock_edges.py. 20 kHz, 1 ns edges, first rising edge at {START_US} us,"
                            f" edges to {LONG_STOP_US} us."], edges(LONG_STOP_US)),
        "clock_duty.inc": ([f"* Written by benches/clock_edges.py. 20 kHz, 1 ns edges, first rising edge at {START_US} us,",
                            "* high for the fraction duty of each period (a parameter of the deck)."],
                           edges(STOP_US, "duty")),
    }
    for name, (title, points) in files.items():
        (folder / name).write_text("\n".join(title + HEADER + source(points)) + "\n")


if __name__ == "__main__":
    main()
