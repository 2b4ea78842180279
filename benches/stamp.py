#!/usr/bin/env python3
# ============================================================================
# stamp.py               Capture word decoder and stamp sweep check
# ============================================================================

import argparse
import sys

TAPS = 16
MIN_RUN = 4
LAP_SPLIT = 7
LAP_BITS = 7
LAPS = 2 ** LAP_BITS - 1
STAMPS = 16 * LAPS
WORD_BITS = TAPS + 2 * LAP_BITS


# ---- Lap counter -----------------------------------------------------------

def lfsr_next(state):
    """One step of q <= {q[5:0], q6 ^ q5} (x^7 + x^6 + 1)."""
    feedback = ((state >> 6) ^ (state >> 5)) & 1
    return ((state << 1) & (2 ** LAP_BITS - 1)) | feedback


def _lap_table():
    table = {}
    state = 0x01
    for index in range(LAPS):
        table[state] = index
        state = lfsr_next(state)
    if state != 0x01 or len(table) != LAPS:
        raise AssertionError("LFSR is not maximal")
    return table


LAP_INDEX = _lap_table()


def lap_index(state):
    if state not in LAP_INDEX:
        raise ValueError(f"counter state 0x{state:02x} is not in the sequence")
    return LAP_INDEX[state]


# ---- Tap code --------------------------------------------------------------

def tap_position(taps):
    """Leading end of the run of ones, allowing one bubble."""
    if len(taps) != TAPS:
        raise ValueError(f"tap code has {len(taps)} bits, not {TAPS}")
    code = list(taps)
    if any(bit not in (0, 1) for bit in code):
        raise ValueError("tap code holds a value other than 0 or 1")

    # One wrong bit leaves one bit, or two adjacent bits, unlike both
    # neighbours.
    lone = [i for i in range(TAPS)
            if code[i - 1] == code[(i + 1) % TAPS] != code[i]]
    if len(lone) > 2 or (len(lone) == 2 and lone[1] - lone[0] not in (1, TAPS - 1)):
        raise ValueError("tap code has more than one bubble")
    for i in lone:
        code[i] ^= 1

    # Only the leading end is used. The falling taps see a different flop
    # setup time, so the run may be longer or shorter than eight.
    ends = [p for p in range(TAPS) if code[p] == 1 and code[(p + 1) % TAPS] == 0]
    ones = sum(code)
    if len(ends) != 1 or not MIN_RUN <= ones <= TAPS - MIN_RUN:
        raise ValueError("tap code is not one run of ones")
    return ends[0]


# ---- Stamp -----------------------------------------------------------------

def _word(bits):
    return sum(bit << i for i, bit in enumerate(bits))


def decode(q_bits):
    """Stamp (16 * lap + position) from the Q bits of one capture bank."""
    bits = list(q_bits)
    if len(bits) != WORD_BITS:
        raise ValueError(f"capture word has {len(bits)} bits, not {WORD_BITS}")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("capture word holds a value other than 0 or 1")

    position = tap_position(bits[0:16])
    lap_a = lap_index(_word(bits[TAPS:TAPS + LAP_BITS]))
    lap_b = lap_index(_word(bits[TAPS + LAP_BITS:WORD_BITS]))

    # Counter A turns over up to 6.7 t_d after position 0 and counter B as
    # much after 8, so each is read only in the half lap where it is settled.
    if LAP_SPLIT <= position < LAP_SPLIT + 8:
        lap = lap_a
    elif position >= LAP_SPLIT + 8:
        lap = lap_b
    else:
        lap = (lap_b + 1) % LAPS
    return (16 * lap + position) % STAMPS


def difference(later, earlier):
    """Signed stamp difference, wrapped to -1016..1015."""
    return (later - earlier + STAMPS // 2) % STAMPS - STAMPS // 2


# ---- Waveform sampling -----------------------------------------------------

def read_words(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no wrdata header")
    if not rows:
        raise ValueError(f"{path}: no samples")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} values, header has {len(header)}")
        for name, value in zip(header, row):
            columns[name].append(float(value))
    return columns


def rising_edges(time, wave, threshold):
    edges = []
    for i in range(1, len(wave)):
        if wave[i - 1] < threshold <= wave[i]:
            share = (threshold - wave[i - 1]) / (wave[i] - wave[i - 1])
            edges.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return edges


def value_at(time, wave, when):
    for i in range(1, len(time)):
        if time[i] >= when:
            share = (when - time[i - 1]) / (time[i] - time[i - 1])
            return wave[i - 1] + share * (wave[i] - wave[i - 1])
    raise ValueError(f"no sample at {when:.4e} s")


def crossings(time, wave, threshold):
    """Times of every crossing of threshold, either direction."""
    found = []
    for i in range(1, len(wave)):
        if (wave[i - 1] - threshold) * (wave[i] - threshold) < 0 or (
                wave[i] == threshold and wave[i - 1] != threshold):
            share = (threshold - wave[i - 1]) / (wave[i] - wave[i - 1])
            found.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return found


def settle_times(columns, clock, outputs, window):
    """Last output crossing after each rising clock edge, within window seconds."""
    missing = [name for name in [clock] + outputs if name not in columns]
    if missing:
        raise ValueError(f"missing columns: {' '.join(missing)}")
    time = columns["time"]
    threshold = 0.5 * max(columns[clock])
    edges = rising_edges(time, columns[clock], threshold)
    if not edges:
        raise ValueError(f"{clock}: no rising edge")
    moves = sorted(t for name in outputs for t in crossings(time, columns[name], threshold))
    settles = []
    for edge in edges:
        late = [t - edge for t in moves if edge < t <= edge + window]
        if late:
            settles.append(max(late))
    if not settles:
        raise ValueError(f"no output moved within {window:.3e} s of {clock}")
    return settles


def sample_bank(columns, clock, prefix):
    """Capture words one per rising clock edge, read halfway to the next edge.
    The bank's outputs are active low, so each bit is inverted as it is read."""
    names = [f"v({prefix}{i})" for i in range(WORD_BITS)]
    missing = [name for name in [clock] + names if name not in columns]
    if missing:
        raise ValueError(f"missing columns: {' '.join(missing)}")
    time = columns["time"]
    swing = max(columns[clock])
    threshold = 0.5 * swing
    edges = rising_edges(time, columns[clock], threshold)
    if len(edges) < 2:
        raise ValueError(f"{clock}: fewer than two rising edges")

    words = []
    for k, edge in enumerate(edges):
        period = edges[k + 1] - edge if k + 1 < len(edges) else edge - edges[k - 1]
        when = edge + 0.5 * period
        if when > time[-1]:
            break
        words.append((edge, [int(value_at(time, columns[name], when) < threshold)
                             for name in names]))
    return words


# ---- Sweep check -----------------------------------------------------------

def check_sweep(stamps, lsb_per_edge, first_lap):
    """Count stamps off the expected staircase.

    A step may be one LSB off either way, because a sample that lands on a
    tap edge is read by flops whose apertures differ by device mismatch.
    """
    errors = 0
    if stamps[0] // 16 != first_lap:
        errors += 1
    low = int(lsb_per_edge) - 1
    high = int(lsb_per_edge) + (0 if lsb_per_edge == int(lsb_per_edge) else 1) + 1
    for earlier, later in zip(stamps, stamps[1:]):
        if not low <= difference(later, earlier) <= high:
            errors += 1
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decode capture words of the capture bench")
    parser.add_argument("words", help="wrdata file of the capture bench")
    parser.add_argument("--lsb-per-edge", type=float, default=17.25)
    parser.add_argument("--first-lap", type=int, default=2)
    args = parser.parse_args(argv)

    columns = read_words(args.words)
    banks = {name: sample_bank(columns, clock, prefix)
             for name, clock, prefix in (("ref", "v(xref.ckd)", "qr"),
                                          ("fb", "v(xfb.ckd)", "qf"))}
    count = min(len(words) for words in banks.values())
    if count < 2:
        raise ValueError(f"{args.words}: fewer than two capture words")
    stamps = {name: [decode(bits) for _, bits in words[:count]]
              for name, words in banks.items()}

    print(f"{'edge_ns':>9} {'ref':>6} {'fb':>6} {'pos':>4} {'lap':>4}")
    for k in range(count):
        edge = banks["ref"][k][0]
        ref = stamps["ref"][k]
        print(f"{edge * 1e9:9.4f} {ref:6d} {stamps['fb'][k]:6d} {ref % 16:4d} {ref // 16:4d}")

    errors = check_sweep(stamps["ref"], args.lsb_per_edge, args.first_lap)
    errors += check_sweep(stamps["fb"], args.lsb_per_edge, args.first_lap)
    bank_gap = max(abs(difference(r, f)) for r, f in zip(stamps["ref"], stamps["fb"]))
    period = banks["ref"][1][0] - banks["ref"][0][0]
    lap = 16 * period / args.lsb_per_edge
    settle_a = settle_times(columns, "v(ca)", [f"v(a{i})" for i in range(LAP_BITS)], 0.5 * lap)
    settle_b = settle_times(columns, "v(cb)", [f"v(b{i})" for i in range(LAP_BITS)], 0.5 * lap)
    ckq = settle_times(columns, "v(ckr)", ["v(tgr)"], period)

    print(f"counter_settle_ps = {1e12 * max(settle_a + settle_b):.1f}")
    print(f"counter_first_settle_ps = {1e12 * settle_a[0]:.1f}")
    print(f"capture_ck_to_tg_ps = {1e12 * max(ckq):.1f}")
    print(f"stamp_edges = {count}")
    print(f"stamp_errors = {errors}")
    print(f"bank_gap_lsb = {bank_gap}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"stamp.py: {error}", file=sys.stderr)
        sys.exit(1)
