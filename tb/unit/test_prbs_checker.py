import random

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from clocks import CLK_FS, reset, start_clock, word_of
from prbs import prbs7, prbs15

WORDS = 40


def next_word(word, poly):
    """The 16 bits that follow a word under b[n] = b[n-7] ^ b[n-6], or b[n-15] ^ b[n-14]."""
    order, tap = (15, 14) if poly else (7, 6)
    bits = [(word >> i) & 1 for i in range(16)]
    for n in range(16, 32):
        bits.append(bits[n - order] ^ bits[n - tap])
    return word_of(bits[16:])


def stream_words(poly, rotation, count):
    generate = prbs15 if poly else prbs7
    bits = [int(bit) for bit in generate(16 * (count + 2) + rotation)]
    bits = bits[rotation:]
    return [word_of(bits[16 * k:16 * k + 16]) for k in range(count)]


async def prepare(dut):
    start_clock(dut.clk, CLK_FS)
    dut.data.value = 0
    dut.reference_word.value = 0
    dut.use_reference.value = 0
    dut.seed.value = 0
    dut.poly.value = 0
    dut.count_enable.value = 0
    dut.clear.value = 0
    await reset(dut.rst_n, dut.clk)


async def send(dut, words, seed_first=True, count=True):
    """Drives one word a cycle, seeding on the first, and returns the error flag of each word."""
    flags = []
    dut.count_enable.value = int(count)
    for index, word in enumerate(words):
        dut.data.value = word
        dut.seed.value = int(seed_first and index == 0)
        await RisingEdge(dut.clk)
        await ReadOnly()
        flags.append(int(dut.word_error.value))
        await _after_read(dut)
    dut.seed.value = 0
    dut.count_enable.value = 0
    return flags


async def _after_read(dut):
    # leave the read-only phase so that the next word can be written
    await Timer(1, unit="fs")


async def clear(dut):
    dut.clear.value = 1
    await RisingEdge(dut.clk)
    dut.clear.value = 0
    await ReadOnly()
    await _after_read(dut)


@cocotb.test()
async def self_seeds_on_every_rotation(dut):
    await prepare(dut)
    for poly in (0, 1):
        dut.poly.value = poly
        for rotation in range(16):
            await clear(dut)
            flags = await send(dut, stream_words(poly, rotation, WORDS))
            assert flags[0] == 1, "the seeding word must count as an error"
            assert flags[1:] == [0] * (WORDS - 1), f"poly {poly} rotation {rotation}: {flags}"
            assert int(dut.error_count.value) == 1, f"poly {poly} rotation {rotation}"


@cocotb.test()
async def counts_injected_errors_exactly(dut):
    await prepare(dut)
    generator = random.Random(7)
    for poly in (0, 1):
        dut.poly.value = poly
        for count in (1, 2, 5, 17, 40):
            await clear(dut)
            words = stream_words(poly, generator.randrange(16), WORDS)
            positions = generator.sample(range(16, 16 * WORDS), count)
            for position in positions:
                words[position // 16] ^= 1 << (position % 16)
            flags = await send(dut, words)
            assert int(dut.error_count.value) == count + 1, \
                f"poly {poly}: {int(dut.error_count.value)} counted for {count} injected and the seed"
            bad_words = {position // 16 for position in positions}
            assert [index for index, flag in enumerate(flags) if flag] == [0] + sorted(bad_words)


@cocotb.test()
async def all_zero_lane_is_never_error_free(dut):
    await prepare(dut)
    for poly in (0, 1):
        dut.poly.value = poly
        await clear(dut)
        flags = await send(dut, [0] * WORDS)
        assert flags == [1] * WORDS
        assert int(dut.error_count.value) == WORDS


@cocotb.test()
async def zero_state_from_a_nonzero_seed_word(dut):
    # the last seven bits of the seed word are zero, so PRBS7 would predict zeros for ever
    await prepare(dut)
    await clear(dut)
    flags = await send(dut, [0x0001] + [0] * (WORDS - 1))
    assert flags == [1] * WORDS


@cocotb.test()
async def reference_mode_counts_against_reference(dut):
    await prepare(dut)
    dut.use_reference.value = 1
    words = stream_words(0, 0, WORDS)
    await clear(dut)
    dut.count_enable.value = 1
    for index, word in enumerate(words):
        dut.reference_word.value = word
        dut.data.value = word ^ (0x0101 if index == 9 else 0)
        await RisingEdge(dut.clk)
        await ReadOnly()
        await _after_read(dut)
    dut.count_enable.value = 0
    await RisingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.error_count.value) == 2


@cocotb.test()
async def counter_saturates_and_clears(dut):
    await prepare(dut)
    dut.error_count.value = 0xFFFFFFF0  # deposit close to the top
    await RisingEdge(dut.clk)
    await _after_read(dut)
    await send(dut, [0xFFFF] * 4, seed_first=False)
    await ReadOnly()
    assert int(dut.error_count.value) == 0xFFFFFFFF
    await _after_read(dut)
    await clear(dut)
    assert int(dut.error_count.value) == 0


@cocotb.test()
async def bad_seed_word_seeds_again(dut):
    """One bit error in the seed word: the seed, the error's footprint in the next word and the word that seeds
    again are counted, and nothing after."""
    await prepare(dut)
    for poly in (0, 1):
        dut.poly.value = poly
        for bit in range(16):
            await clear(dut)
            words = stream_words(poly, bit, WORDS)
            words[0] ^= 1 << bit
            footprint = bin(next_word(words[0], poly) ^ words[1]).count("1")
            flags = await send(dut, words)
            counted = int(dut.error_count.value)
            if footprint:
                assert flags == [1, 1, 1] + [0] * (WORDS - 3), f"poly {poly} bit {bit}: {flags}"
                assert counted == footprint + 2, f"poly {poly} bit {bit}: {counted} counted, footprint {footprint}"
            else:
                # a bit the polynomial never reads leaves the state right
                assert flags == [1] + [0] * (WORDS - 1), f"poly {poly} bit {bit}: {flags}"
                assert counted == 1


@cocotb.test()
async def bad_seed_word_then_injected_errors(dut):
    await prepare(dut)
    generator = random.Random(11)
    for poly in (0, 1):
        dut.poly.value = poly
        for count in (1, 3, 12):
            await clear(dut)
            words = stream_words(poly, generator.randrange(16), WORDS)
            words[0] ^= 1 << 15
            footprint = bin(next_word(words[0], poly) ^ words[1]).count("1")
            positions = generator.sample(range(16 * 4, 16 * WORDS), count)
            for position in positions:
                words[position // 16] ^= 1 << (position % 16)
            flags = await send(dut, words)
            assert int(dut.error_count.value) == footprint + 2 + count, f"poly {poly}, {count} injected"
            assert [index for index, flag in enumerate(flags) if flag] == \
                [0, 1, 2] + sorted({position // 16 for position in positions})


@cocotb.test()
async def error_after_a_good_seed_is_counted_once(dut):
    # the word after the seed is where a bad seed shows first, so a genuine error there must not seed again
    await prepare(dut)
    for poly in (0, 1):
        dut.poly.value = poly
        for bit in range(16):
            await clear(dut)
            words = stream_words(poly, 3, WORDS)
            words[1] ^= 1 << bit
            flags = await send(dut, words)
            assert flags == [1, 1] + [0] * (WORDS - 2), f"poly {poly} bit {bit}: {flags}"
            assert int(dut.error_count.value) == 2


@cocotb.test()
async def corrupt_lane_is_never_error_free(dut):
    """Random words, and PRBS with a bit error in every word: every word is flagged, whatever seeds again."""
    await prepare(dut)
    generator = random.Random(3)
    for poly in (0, 1):
        dut.poly.value = poly
        await clear(dut)
        flags = await send(dut, [generator.randrange(1 << 16) for _ in range(WORDS)])
        assert flags == [1] * WORDS, f"poly {poly} random words: {flags}"
        await clear(dut)
        words = [word ^ (1 << generator.randrange(16)) for word in stream_words(poly, 5, WORDS)]
        flags = await send(dut, words)
        assert flags == [1] * WORDS, f"poly {poly} an error a word: {flags}"
        assert int(dut.error_count.value) >= WORDS


@cocotb.test()
async def reference_mode_never_seeds_again(dut):
    # data one word behind the reference follows its own sequence, and every word still counts its mismatches
    await prepare(dut)
    dut.use_reference.value = 1
    words = stream_words(1, 0, WORDS + 1)
    await clear(dut)
    dut.count_enable.value = 1
    flags = []
    for index in range(WORDS):
        dut.reference_word.value = words[index + 1]
        dut.data.value = words[index]
        dut.seed.value = int(index == 0)
        await RisingEdge(dut.clk)
        await ReadOnly()
        flags.append(int(dut.word_error.value))
        await _after_read(dut)
    dut.seed.value = 0
    dut.count_enable.value = 0
    mismatches = sum(bin(words[index] ^ words[index + 1]).count("1") for index in range(1, WORDS))
    assert flags[1:] == [1] * (WORDS - 1)
    assert int(dut.error_count.value) == 1 + mismatches
