from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge

from tb.test_logic import case

WORD_NS = 2
SIGNAL_MIN = 8
STEPS_MIN = 128
DAC_WAIT = 0
RESET_WORDS = 4
ADAPT_BOUND_WORDS = 20_000
PATH_STEPS = 400

# Every even bit is 1, and the odd bits run 1, 0, 1, 0 from bit 1 up. Even samples 2, 6, 10 then follow a 1
# (pattern +1, +1) and samples 0, 4, 8 a 0 (pattern -1, +1), sample 0 through bit 31 of the word before.
PATTERN_WORD = sum(1 << (2 * sample) for sample in range(16)) | sum(1 << (4 * pair + 1) for pair in range(8))
PP_SAMPLES = sum(1 << sample for sample in range(1, 16, 2))
MP_SAMPLES = sum(1 << sample for sample in range(0, 16, 2))

# LEVEL PATHS
# Each cycle starts one code below the top of the climb, so its first value is the first reversal, and its length
# divides 16, so a window of 16 values holds the same sum wherever it opens. A level moves one code a step, so a
# window sum is always even and a mean falls on an eighth of a code.
MEAN_80_5 = (81, [80, 81])                                                               # window sum 1288
MEAN_41_625 = (42, [41, 42, 43, 42, 41, 42, 41, 42, 41, 42, 41, 42, 41, 42, 41, 42])     # window sum 666
MEAN_41_5 = (42, [41, 42])                                                               # window sum 664


class LevelPath:
    """A climb from SIGNAL_MIN and a cycle repeated, followed step by step from the level on the port."""

    def __init__(self, top, cycle):
        climb = list(range(SIGNAL_MIN, top + 1))
        self.path = climb + cycle * (PATH_STEPS // len(cycle))
        self.window_sum = sum(cycle) * 16 // len(cycle)
        self.position = None
        self.last = None
        self.fault = None

    def up(self, level):
        """Whether the next step must go up; a step off the path or past its end is kept as a fault."""
        if self.position is None:
            if level == self.path[0]:
                self.position = 0
        elif level != self.last:
            self.position += 1
            if self.position >= len(self.path) - 1:
                self.fault = self.fault or "the path ran out"
            elif level != self.path[self.position]:
                self.fault = self.fault or f"step {self.position} reached {level}, not {self.path[self.position]}"
        self.last = level
        if self.position is None or self.fault is not None:
            return False
        return self.path[self.position + 1] > level


class AdaptBench:
    """adapt on its own, with error decisions that move each level along its path."""

    def __init__(self, dut, mean_pp, mean_mp):
        self.dut = dut
        self.paths = {"L++": LevelPath(*mean_pp), "L-+": LevelPath(*mean_mp)}
        self.fault = None
        self.words = 0

    def read(self, name):
        signal = getattr(self.dut, name)
        try:
            return signal.value.to_signed() if len(signal) > 1 else int(signal.value)
        except ValueError:
            self.fault = self.fault or f"{name} reads {signal.value} at word {self.words}"
            return 0

    async def adapt(self):
        """True once adaptation has ended, False after ADAPT_BOUND_WORDS words."""
        dut = self.dut
        Clock(dut.clk, WORD_NS, unit="ns").start()
        dut.rst.value = 1
        dut.clear.value = 0
        dut.enable.value = 0
        dut.dac_wait.value = DAC_WAIT
        dut.signal_min.value = SIGNAL_MIN
        dut.steps_min.value = STEPS_MIN
        dut.data_word.value = PATTERN_WORD
        dut.err_word.value = 0
        await ClockCycles(dut.clk, RESET_WORDS)
        dut.rst.value = 0
        dut.enable.value = 1
        for _ in range(ADAPT_BOUND_WORDS):
            await FallingEdge(dut.clk)
            self.words += 1
            if self.read("finished") or self.read("no_signal"):
                return True
            up_pp = self.paths["L++"].up(self.read("level_pp"))
            up_mp = self.paths["L-+"].up(self.read("level_mp"))
            dut.err_word.value = (PP_SAMPLES if up_pp else 0) | (MP_SAMPLES if up_mp else 0)
        return False


async def rounded_once(dut, checks, mean_pp, mean_mp, h1, level, levels):
    bench = AdaptBench(dut, mean_pp, mean_mp)
    ended = await bench.adapt()
    await FallingEdge(dut.clk)
    checks.check("adaptation ends within bound", ended, f"{bench.words} words")
    checks.equal("finished", bench.read("finished"), 1)
    checks.equal("no_signal", bench.read("no_signal"), 0)
    for name, path in bench.paths.items():
        checks.check(f"{name} follows its path", path.fault is None, path.fault or "")
    checks.equal("L++ window sum", bench.read("sum_pp"), bench.paths["L++"].window_sum)
    checks.equal("L-+ window sum", bench.read("sum_mp"), bench.paths["L-+"].window_sum)
    checks.equal("h1", bench.read("h1"), h1)
    checks.equal("level", bench.read("level"), level)
    checks.equal("L++ and L-+ the rounded means", (bench.read("level_pp"), bench.read("level_mp")), levels)
    checks.equal("error term L++", bench.read("error_term"), levels[0])
    return bench


# Means 80.5 and 41.625 round to 81 and 42, whose difference of 39 and sum of 123, halved and rounded again, would
# give an h1 of 20 and a level of 62. From the window sums h1 is 622 / 32 = 19.44 and the level 1954 / 32 = 61.06.
@case
async def h1_rounded_once(dut, checks):
    return await rounded_once(dut, checks, MEAN_80_5, MEAN_41_625, h1=19, level=61, levels=(81, 42))


# With the levels swapped the single rounding gives the larger h1, -19 against -20.
@case
async def h1_rounded_once_swapped(dut, checks):
    return await rounded_once(dut, checks, MEAN_41_625, MEAN_80_5, h1=-19, level=61, levels=(42, 81))


# Half of 39.0 codes is a tie and rounds away from zero on both sides. The level is 1952 / 32 = 61.0, where the
# rounded means would give 62.
@case
async def h1_tie(dut, checks):
    return await rounded_once(dut, checks, MEAN_80_5, MEAN_41_5, h1=20, level=61, levels=(81, 42))


@case
async def h1_tie_swapped(dut, checks):
    return await rounded_once(dut, checks, MEAN_41_5, MEAN_80_5, h1=-20, level=61, levels=(42, 81))
