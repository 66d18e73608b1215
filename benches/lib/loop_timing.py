import math
from pathlib import Path


class TimingError(Exception):
    pass


def latest_before(edges, time):
    """The last edge at or before time."""
    earlier = [edge for edge in edges if edge <= time]
    if not earlier:
        raise TimingError(f"no edge before {time:.6g} s")
    return max(earlier)


def chain_delay(fb_edge, stages):
    """Delay from the oscillator edge that a feedback edge comes from to that edge.

    stages runs from the feedback back to the oscillator: each entry holds the crossings of a stage's input
    in the polarity that clocks that stage. Every stage must be faster than its input period.
    """
    time = fb_edge
    for edges in stages:
        time = latest_before(edges, time)
    return fb_edge - time


def phase_errors(reference, feedback, period):
    """Feedback minus reference time at each reference edge whose feedback edge lies within half a period."""
    if not reference or not feedback:
        raise TimingError("no edges to pair")
    errors = []
    for edge in reference:
        nearest = min(feedback, key=lambda other: abs(other - edge))
        if abs(nearest - edge) < period / 2:
            errors.append((edge, nearest - edge))
    return errors


def period_frequency(edges, index):
    """Frequency of the period that starts at edges[index]."""
    if index < 0:
        index += len(edges) - 1
    if not 0 <= index < len(edges) - 1:
        raise TimingError(f"period {index} lies outside {len(edges)} edges")
    span = edges[index + 1] - edges[index]
    if span <= 0:
        raise TimingError("edges out of order")
    return 1 / span


def gain_ratio(run, probe, kvco, ratio):
    """Change of feedback frequency over the run, net of the probe's drift, against kvco * delta vctrl / ratio.

    run and probe each give (f_first, f_last, v_first, v_last): the feedback frequency and mean vctrl of the
    first and last feedback periods.
    """
    measured = (run[1] - run[0]) - (probe[1] - probe[0])
    control = (run[3] - run[2]) - (probe[3] - probe[2])
    if abs(control) < 1e-4:
        raise TimingError(f"vctrl moved by {control * 1e3:.3f} mV only, too little to judge the gain")
    return measured / (kvco * control / ratio)


def read_step_response(path):
    """Rows of `cycle time_s error_s` from nakar_model step."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            cycle, time, error = int(words[0]), float(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise TimingError(f"{path}:{number}: not `cycle time_s error_s`: {line!r}") from None
        if len(words) != 3 or not all(map(math.isfinite, (time, error))):
            raise TimingError(f"{path}:{number}: not `cycle time_s error_s`: {line!r}")
        rows.append((cycle, time, error))
    if not rows:
        raise TimingError(f"{path} holds no rows")
    return rows


def response_error(run, model, step):
    """Largest difference of two phase-error responses, both as lists by cycle after the step, as a share of it."""
    count = min(len(run), len(model))
    if count < 10:
        raise TimingError(f"only {count} cycles to compare")
    if run[0] * step <= 0 or model[0] * step <= 0:
        raise TimingError("a response does not start on the side of the step")
    return max(abs(a - b) for a, b in zip(run[:count], model[:count])) / abs(step)


def first_after(edges, time, limit):
    """The first edge after time and no later than time + limit."""
    later = [edge for edge in edges if time < edge <= time + limit]
    if not later:
        raise TimingError(f"no edge within {limit:.3g} s after {time:.6g} s")
    return min(later)


def detector_timing(reference, feedback, up_on, up_off, down_on, down_off, period):
    """The detector's delay from an input edge to its pump pulse, and its overlap, as means over the cycles.

    Each reference edge is paired with the feedback edge within half a period. The delay is the mean of
    the up delay after the reference edge and the down delay after the feedback edge. Both pulses end on
    one reset, so the pulse that started later lasts as long as the reset overlap with the inputs in phase.
    """
    delays, overlaps = [], []
    for time, error in phase_errors(reference, feedback, period):
        start_up = first_after(up_on, time, period / 2)
        start_down = first_after(down_on, time + error, period / 2)
        end_up = first_after(up_off, start_up, period / 2)
        end_down = first_after(down_off, start_down, period / 2)
        delays.append((start_up - time + start_down - time - error) / 2)
        overlaps.append(min(end_up - start_up, end_down - start_down))
    if not delays:
        raise TimingError("no cycles to read the detector from")
    return sum(delays) / len(delays), sum(overlaps) / len(overlaps)


def band_search(frequency, target, lowest=0, highest=31, first=None):
    """The highest code whose frequency reaches target, for a frequency that falls as the code rises, with every
    reading taken.

    Without a first code the search reads the middle code and then the middle of the half that holds the
    target. A first code is read with its neighbour towards the target, so a first code that is the answer
    takes two readings. After the first two readings each code is read where a line in 1/f^2 through the
    readings nearest the target crosses it, since each code adds a near-equal capacitance. Every reading lies
    inside the open bracket, so the search ends whatever the line predicts.
    """
    seen = {}

    def read(code):
        seen[code] = frequency(code)
        if not math.isfinite(seen[code]) or seen[code] <= 0:
            raise TimingError(f"code {code} read {seen[code]!r} Hz")

    if first is None:
        first = (lowest + highest + 1) // 2
        read(first)
        read((first + highest + 1) // 2 if seen[first] >= target else (lowest + first) // 2)
    else:
        if not lowest <= first <= highest:
            raise TimingError(f"first code {first} lies outside {lowest} to {highest}")
        read(first)
        neighbour = first + 1 if seen[first] >= target else first - 1
        if lowest <= neighbour <= highest:
            read(neighbour)
    while True:
        reached = [code for code in seen if seen[code] >= target]
        missed = [code for code in seen if seen[code] < target]
        low = max(reached, default=lowest - 1)
        high = min(missed, default=highest + 1)
        if high - low <= 1:
            return min(max(low, lowest), highest), seen
        if low >= lowest and high <= highest:
            near = (low, high)
        else:
            near = tuple(sorted(seen, key=lambda code: abs(code - (low if low >= lowest else high)))[:2])
        (a, b), (fa, fb) = near, (seen[near[0]], seen[near[1]])
        slope = (fb ** -2 - fa ** -2) / (b - a)
        guess = a + (target ** -2 - fa ** -2) / slope if slope > 0 else (low + high) / 2
        code = math.floor(guess) if math.isfinite(guess) else (low + high) // 2
        read(min(max(code if code not in seen else code + 1, low + 1), high - 1))
