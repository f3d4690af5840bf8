"""Write the bench clocks as PWL sources with every edge listed.

clock.inc runs 700 us at 50 % duty, clock_long.inc runs 4 ms for the slow recovery benches, and
clock_duty.inc places each falling edge at {duty} of the period, a parameter of the deck.
sampling.inc drives the track bench's ADC switches in step with clock.inc.
"""

from pathlib import Path

START_US = 5
PERIOD_US = 50
EDGE_NS = 1
STOP_US = 700
SAMPLING_STOP_US = 300
RESET_US = (1, 11.5)  # after each clk edge
TRACK_US = (12.5, 24.5)  # from the datasheet's sampling instant to 0.5 us before the next edge
COPY_US = (24.5, 37.5)  # from the end of one track window to the start of the next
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


def source(points, name="VCLK clk_src"):
    return [f"{name} 0 PWL(" + points[0], *points[1:], "+ )"]


def gate(stop_us, window, low, high, first_high=False, first=0):
    """PWL points, high over window after every clk edge from half period first on.

    With first_high the gate is high from time zero to the end of the first window.
    """
    edge = EDGE_NS / 1000
    points = [f"0 {high if first_high else low}"]
    half = first
    while START_US + half * PERIOD_US / 2 < stop_us:
        opening = START_US + half * PERIOD_US / 2 + window[0]
        closing = START_US + half * PERIOD_US / 2 + window[1]
        if half > first or not first_high:
            points.append(f"+ {microseconds(opening)}u {low} {microseconds(opening + edge)}u {high}")
        points.append(f"+ {microseconds(closing)}u {high} {microseconds(closing + edge)}u {low}")
        half += 1
    return points


def sampling():
    """Gates of the track bench's ADC switches.

    The capacitors track the outputs at the operating point. In the sampled run (deck parameter
    sampled = 1) they are reset to mid-scale before each track window, and in the reference run
    (sampled = 0) they hold a copy of the output between the windows. Every gate has the same level
    at time zero in both runs, so the two runs share one operating point.
    """
    track = gate(SAMPLING_STOP_US, TRACK_US, "0", "{vdd}", first_high=True)
    reset = gate(SAMPLING_STOP_US, RESET_US, "0", "{vdd*sampled}", first=1)
    copy = gate(SAMPLING_STOP_US, COPY_US, "0", "{vdd-vdd*sampled}")
    title = [f"* Written by benches/clock_edges.py. After each clk edge of clock.inc the ADC capacitors track from "
             f"{TRACK_US[0]} to {TRACK_US[1]} us",
             f"* and, with sampled = 1, are reset to mid-scale from {RESET_US[0]} to {RESET_US[1]} us. With sampled = 0 "
             "they hold a copy of the output",
             f"* between the track windows instead. 1 ns edges, up to {SAMPLING_STOP_US} us. The capacitors track at the "
             "operating point."]
    return (title + source(track, "VTRACK track") + source(reset, "VRESET reset")
            + source(copy, "VCOPY copy"))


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
    (folder / "sampling.inc").write_text("\n".join(sampling()) + "\n")


if __name__ == "__main__":
    main()
