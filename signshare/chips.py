"""PN, Walsh and code chips, bit-exact with rtl/sequencer.sv."""

CHIPS_PER_SYMBOL = 64
ROWS = 64
SEED = 0xACE1


def check_row(row):
    if isinstance(row, bool) or not isinstance(row, int) or not 0 <= row < ROWS:
        raise ValueError(f"Walsh row must be an integer in 0..{ROWS - 1}, got {row!r}")
    return row


def check_symbols(symbols):
    if isinstance(symbols, bool) or not isinstance(symbols, int) or symbols < 1:
        raise ValueError(f"symbol count must be a positive integer, got {symbols!r}")
    return symbols


def lfsr_step(state):
    """One advance of the x^16 + x^14 + x^13 + x^11 + 1 Fibonacci LFSR."""
    feedback = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
    return (state >> 1) | (feedback << 15)


def pn_chips(count, seed=SEED):
    """PN bits from reset: bit 0 of the state, which advances once per chip."""
    state = seed
    chips = []
    for _ in range(count):
        chips.append(state & 1)
        state = lfsr_step(state)
    return chips


def walsh_chip(row, chip):
    return bin(check_row(row) & chip).count("1") & 1


def walsh_row(row):
    return [walsh_chip(row, chip) for chip in range(CHIPS_PER_SYMBOL)]


def code_bits(row, symbols):
    """Code chips (1 means +1) of one row for the first symbols after reset.

    row is one Walsh row for every symbol or a list with one row a symbol.
    """
    check_symbols(symbols)
    rows = list(row) if isinstance(row, (list, tuple)) else [row] * symbols
    if len(rows) != symbols:
        raise ValueError(f"{len(rows)} rows given for {symbols} symbols")
    pn = pn_chips(symbols * CHIPS_PER_SYMBOL)
    words = []
    for symbol, symbol_row in enumerate(rows):
        base = symbol * CHIPS_PER_SYMBOL
        walsh = walsh_row(symbol_row)
        words.append([pn[base + chip] ^ walsh[chip] for chip in range(CHIPS_PER_SYMBOL)])
    return words


def code_signs(row, symbols):
    """Code chips as +1/-1."""
    return [[2 * bit - 1 for bit in word] for word in code_bits(row, symbols)]


def word_value(bits):
    """Pack a 64-chip word into an integer with chip n at bit n."""
    return sum(bit << chip for chip, bit in enumerate(bits))


def correlate(differential, row):
    """Mean of code sign times input, one value a symbol.

    differential holds the input of each chip from reset, in whole symbols.
    """
    if len(differential) == 0 or len(differential) % CHIPS_PER_SYMBOL:
        raise ValueError(f"input of {len(differential)} chips is not a whole number of symbols")
    symbols = len(differential) // CHIPS_PER_SYMBOL
    signs = code_signs(row, symbols)
    result = []
    for symbol in range(symbols):
        chunk = differential[symbol * CHIPS_PER_SYMBOL:(symbol + 1) * CHIPS_PER_SYMBOL]
        result.append(sum(c * v for c, v in zip(signs[symbol], chunk)) / CHIPS_PER_SYMBOL)
    return result


def decisions(differential, row):
    """Expected BIT of each symbol: 1 when the correlation is positive."""
    return [1 if value > 0 else 0 for value in correlate(differential, row)]
