#!/usr/bin/env python3
"""Reference model of the Lierz logic (rtl/lierz_logic.sv), sample by sample.

It follows the architecture, section "Timing", and the co-simulation's cycle convention (benches/logic.inc):
cycle n is the n-th rising edge of the logic's clock (n = 0 the first after t = 0). Vector n of a case,
(d, mode, rst_n), is on the d and rst_n pins from the falling edge before rising edge n (from t = 0 for
n = 0), and its mode from 1 ns after rising edge n - 1, so rising edge n sees all three. Data phase n is
clock high after rising edge n, zero phase n is clock low after it.

The logic, per edge:
  rising edge n   rst_n low: everything held in reset (asynchronous; it took hold at the falling edge
                  before, so zero phase n - 1 already shows the reset pattern).
                  Else the reset synchroniser shifts in a 1; if it was released before this edge:
                  d_q <- d, r <- (synchronised mode ? zero word of the LFSR : b), LFSR steps.
                  The mode synchroniser shifts on every edge, in reset too.
  falling edge    b <- data word of d_q (code 127 while in reset).
Latency: data phase n + 1 shows the d registered at rising edge n. The first rising edge that registers
d is the second one after rst_n goes high, so the two vectors after a reset are swallowed.

A case file (tests/cases/*.txt) holds one vector a line: three decimal columns `d mode rst_n`, with mode 1
for DRRZ and 0 for NRZ, rst_n 0 holding the logic in reset. `//` starts a comment; blank lines are
skipped. After its last line a case holds its last vector for as long as the bench runs.

Usage:
  python3 benches/lierz_ref.py CASE [CYCLES]    table of cycle, data code, zero code, b and r words
  python3 benches/lierz_ref.py --svh CASE       the case as Verilog for the co-simulation's player
  python3 benches/lierz_ref.py --check          self-test: LFSR period, zero sums, data-word codes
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
    data_code: int   # code shown in data phase n (ck high after rising edge n)
    zero_code: int   # code shown in zero phase n (ck low after rising edge n)
    b: int           # b word during data phase n
    r: int           # r word during zero phase n
    reset: bool      # the logic was held in reset through this cycle's rising edge
    drrz: bool       # the synchronised mode that loaded r at this edge


def expect(vectors, cycles=None):
    """Expected data and zero phase of every cycle n < cycles (default: one a vector, plus two)."""
    cycles = len(vectors) + 2 if cycles is None else cycles
    vec = lambda n: vectors[min(n, len(vectors) - 1)]
    b, r, lfsr, d_q = data_word(127), zero_word(SEED), SEED, 127
    sync, mode_sync = [0, 0], [None, None]
    out = []
    for n in range(cycles):
        d, mode, rst_n = vec(n)
        # Rising edge n (its b was set at the falling edge before it).
        held = not rst_n or not sync[1]
        drrz = mode_sync[1]
        if not rst_n:
            sync = [0, 0]
            b, r, lfsr, d_q = data_word(127), zero_word(SEED), SEED, 127
        else:
            if sync[1]:
                if drrz is None:
                    raise ValueError(f"cycle {n}: the mode synchroniser is still unknown")
                r = zero_word(lfsr) if drrz else b
                lfsr = lfsr_next(lfsr)
                d_q = d
            sync = [1, sync[0]]
        mode_sync = [mode, mode_sync[0]]
        b_phase = b
        # Falling edge after rising edge n: vector n + 1 arrives; b loads d_q's word.
        if not vec(n + 1)[2]:
            b, r, lfsr, d_q, sync = data_word(127), zero_word(SEED), SEED, 127, [0, 0]
        else:
            b = data_word(d_q) if sync[1] else data_word(127)
        out.append(Cycle(n, word_code(b_phase), word_code(r), b_phase, r, held, bool(drrz)))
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
    print("lfsr_period = 65535\nzero_sum_states = 65535\ndata_words = 256")


def main(argv):
    if argv[:1] == ["--check"]:
        check()
    elif argv[:1] == ["--svh"] and len(argv) == 2:
        sys.stdout.write(svh(argv[1]))
    elif 1 <= len(argv) <= 2 and not argv[0].startswith("-"):
        cycles = int(argv[1]) if len(argv) == 2 else None
        print("// n data_code zero_code b r reset drrz")
        for c in expect_case(argv[0], cycles):
            print(f"{c.n} {c.data_code} {c.zero_code} {c.b:09x} {c.r:09x} {int(c.reset)} {int(c.drrz)}")
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main(sys.argv[1:])
