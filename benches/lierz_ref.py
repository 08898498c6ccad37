#!/usr/bin/env python3
"""Reference model of the Lierz logic (rtl/lierz_logic.sv), sample by sample.

It follows the architecture, section "Timing", and the co-simulation's cycle convention (benches/logic.inc):
cycle n is the n-th rising edge of the logic's clock (n = 0 the first after t = 0). Vector n of a case,
(d, mode, rst_n), is on the d and rst_n pins from the falling edge before rising edge n (from t = 0 for
n = 0), and its mode from 1 ns after rising edge n - 1, so rising edge n sees all three. Data phase n is
clock high after rising edge n, zero phase n is clock low after it.

The logic, per edge (every register but the reset synchroniser resets synchronously):
  falling edge    b <- data word of d_q (d_q holds 127 from the first rising edge in reset). A
                  vector whose rst_n is 0 arrives at this edge and clears the synchroniser at once.
  rising edge n   synchroniser low: d_q <- 127, r <- zero-sum word of the seed (in either mode),
                  LFSR <- seed. Else d_q <- d, r <- (synchronised mode ? zero word of the LFSR : b),
                  and the LFSR steps. The synchroniser then shifts in rst_n; the mode synchroniser
                  shifts on every edge, in reset too.
So a reset asserted with vector m leaves data phase m and zero phase m - 1 as they were: zero phases
from m and data phases from m + 1 are at code 127. It releases two rising edges after rst_n goes high:
the d of the two vectors after a reset is never registered. Latency: data phase n + 1 shows the d
registered at rising edge n. Before the first edges in reset every register is unknown: a case's data
phase 0 has no expected word (None).

A case file (tests/cases/*.txt) holds one vector a line: three decimal columns `d mode rst_n`, with mode 1
for DRRZ and 0 for NRZ, rst_n 0 holding the logic in reset. `//` starts a comment; blank lines are
skipped. After its last line a case holds its last vector for as long as the bench runs.

Usage:
  python3 benches/lierz_ref.py CASE [CYCLES]    table of cycle, data code, zero code, b and r words
  python3 benches/lierz_ref.py --svh CASE       the case as Verilog for the co-simulation's player
  python3 benches/lierz_ref.py --check          self-test: LFSR period, zero sums, data-word codes, a reset
"""
import sys
from dataclasses import dataclass

SEED = 0xACE1
MASK35 = (1 << 35) - 1


def read_case(path):
    """The vectors of a case file: a list of (d, mode, rst_n)."""
    vectors = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("//", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: want 'd mode rst_n', got '{text}'")
            d, mode, rst_n = (int(field) for field in fields)
            if not (0 <= d <= 255 and mode in (0, 1) and rst_n in (0, 1)):
                raise ValueError(f"{path}:{number}: out of range: '{text}'")
            vectors.append((d, mode, rst_n))
    if not vectors:
        raise ValueError(f"{path}: no vectors")
    if vectors[0][2] != 0:
        raise ValueError(f"{path}: a case starts in reset (rst_n = 0), or the logic's state is unknown")
    return vectors


def data_word(code):
    """b of a code: cells 0..30 on while code[7:3] > j, cells 31..33 on code[0..2], the spare on."""
    word = sum(1 << j for j in range(31) if (code >> 3) > j)
    word |= (code & 7) << 31
    return word | 1 << 34


def zero_word(state):
    """r of an LFSR state: group g < 16 takes bit g, g >= 16 takes ~bit g - 16; group 31 is cells 31..34."""
    bit = [(state >> g) & 1 for g in range(16)]
    word = sum(bit[g] << g for g in range(16))
    word |= sum((1 - bit[g - 16]) << g for g in range(16, 31))
    return word | (0b1111 << 31 if not bit[15] else 0)


def lfsr_next(state):
    """x^16 + x^14 + x^13 + x^11 + 1, Fibonacci form; the all-zero state reloads the seed."""
    if state == 0:
        return SEED
    feedback = ((state >> 15) ^ (state >> 13) ^ (state >> 12) ^ (state >> 10)) & 1
    return ((state << 1) | feedback) & 0xFFFF


def word_code(word):
    """The code that a control word shows: the current units steered to outp, less one (the spare)."""
    units = 8 * bin(word & ((1 << 31) - 1)).count("1")
    units += ((word >> 31) & 1) + 2 * ((word >> 32) & 1) + 4 * ((word >> 33) & 1) + ((word >> 34) & 1)
    return units - 1


@dataclass
class Cycle:
    n: int
    data_code: int   # code shown in data phase n (ck high after rising edge n); None if unknown
    zero_code: int   # code shown in zero phase n (ck low after rising edge n)
    b: int           # b word during data phase n; None if unknown
    r: int           # r word during zero phase n
    reset: bool      # the registers took their reset values at this cycle's rising edge
    drrz: bool       # the synchronised mode that loaded r at this edge


def expect(vectors, cycles=None):
    """Expected data and zero phase of every cycle n < cycles (default: one a vector, plus two)."""
    cycles = len(vectors) + 2 if cycles is None else cycles
    vec = lambda n: vectors[min(n, len(vectors) - 1)]
    b = r = lfsr = d_q = None            # power-up: unknown
    sync, mode_sync = [0, 0], [None, None]  # vector 0 holds rst_n low from t = 0
    out = []
    for n in range(cycles):
        d, mode, rst_n = vec(n)
        # rising edge n (its b was set at the falling edge before it)
        run, drrz = sync[1], mode_sync[1]
        if not run:
            r, lfsr, d_q = zero_word(SEED), SEED, 127
        else:
            if drrz is None:
                raise ValueError(f"cycle {n}: the mode synchroniser is still unknown")
            r = zero_word(lfsr) if drrz else b
            lfsr = lfsr_next(lfsr)
            d_q = d
        sync = [1, sync[0]] if rst_n else [0, 0]
        mode_sync = [mode, mode_sync[0]]
        b_phase = b
        # falling edge after rising edge n, then vector n + 1 arrives
        b = data_word(d_q)
        if not vec(n + 1)[2]:
            sync = [0, 0]
        data_code = None if b_phase is None else word_code(b_phase)
        out.append(Cycle(n, data_code, word_code(r), b_phase, r, not run, bool(drrz)))
    return out


def expect_case(path, cycles=None):
    return expect(read_case(path), cycles)


def svh(path):
    """The case as a Verilog include for the co-simulation's player (benches/lierz_cosim.sv)."""
    vectors = read_case(path)
    lines = [f"// Generated by benches/lierz_ref.py from {path}: {len(vectors)} vectors, {{rst_n, mode, d}}.",
             f"localparam integer NVEC = {len(vectors)};",
             "reg [9:0] vec [0:NVEC-1];",
             "task load_case;",
             "begin"]
    lines += [f"    vec[{n}] = 10'h{(rst_n << 9) | (mode << 8) | d:03x};" for n, (d, mode, rst_n) in enumerate(vectors)]
    lines += ["end", "endtask"]
    return "\n".join(lines) + "\n"


def check():
    """Self-test of the model's parts: LFSR period, zero sums of every state, codes of every data word."""
    state, seen = SEED, 0
    while True:
        assert word_code(zero_word(state)) == 127, hex(state)
        state, seen = lfsr_next(state), seen + 1
        if state == SEED:
            break
    assert seen == 65535, seen
    for code in range(256):
        assert word_code(data_word(code)) == code, code
    assert data_word(127) == (((1 << 15) - 1) | 0b1111 << 31)
    # a reset in vector 8 of an NRZ run: data phase 8 and zero phase 7 keep their code, zero phases
    # 8 to 10 and data phases 9 to 11 show 127, and vector 11 is the first registered again
    vectors = [(127, 0, 0)] * 2 + [(127, 0, 1)] * 2 + [(10 + n, 0, 1) for n in range(4)] + [(200, 0, 0)]
    vectors += [(201, 0, 1), (202, 0, 1), (30, 0, 1), (31, 0, 1)]
    cycles = expect(vectors)
    assert cycles[0].data_code is None and cycles[0].zero_code == 127
    assert [c.data_code for c in cycles[5:14]] == [10, 11, 12, 13, 127, 127, 127, 30, 31], cycles
    assert [c.zero_code for c in cycles[5:14]] == [10, 11, 12, 127, 127, 127, 127, 30, 31], cycles
    assert [c.reset for c in cycles[7:13]] == [False, True, True, True, False, False], cycles
    print("lfsr_period = 65535\nzero_sum_states = 65535\ndata_words = 256\nreset_sequence = 1")


def main(argv):
    if argv[:1] == ["--check"]:
        check()
    elif argv[:1] == ["--svh"] and len(argv) == 2:
        sys.stdout.write(svh(argv[1]))
    elif 1 <= len(argv) <= 2 and not argv[0].startswith("-"):
        cycles = int(argv[1]) if len(argv) == 2 else None
        print("// n data_code zero_code b r reset drrz")
        for c in expect_case(argv[0], cycles):
            b = "x" * 9 if c.b is None else f"{c.b:09x}"
            print(f"{c.n} {c.data_code} {c.zero_code} {b} {c.r:09x} {int(c.reset)} {int(c.drrz)}")
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
