"""Bit-exact reference of the correction logic (rtl/kudrel_correct.sv and its parts).

Units: U = Vref/1024 (one table word step, LSB/16). Every stage value x, y is an
integer number of U, saturated to 14 bits signed. Back end: the flash code f
gives y5 = (2 f - 3) 256 U; x5 = y5 g + d5 512 and x4 = x5 g + d4 512, g = 1/w
held as a 12-bit word in units of 2^-11 (reset 1024: w = 2). Stages 3, 2, 1:
x = T_k,d(y), 17 breakpoints at y_j = -1280 + 160 j U (-1.25 Vref + j 5 Vref/32),
linear between them and beyond the ends. DOUT = x1 / 4 rounded (unit LSB/4),
saturated to 10 bits signed; OVR when |x1| > Vref (1024 U).
"""

WORD_BITS = 12
X_BITS = 14
NBREAK = 17
Y0 = -1280          # first breakpoint, U
DY = 160            # breakpoint step, U
RECIP = 13107       # round(2^21 / 160): division by DY as a multiply
RECIP_SHIFT = 21
G_SHIFT = 11        # g = 1/w in units of 2^-11
G_IDEAL = 1024      # w = 2.0
HALF_VREF = 512     # Vref/2 in U
VREF = 1024
DOUT_BITS = 10


def sat(value, bits):
    """Two's complement saturation to `bits` bits."""
    hi = (1 << (bits - 1)) - 1
    lo = -(1 << (bits - 1))
    return max(lo, min(hi, value))


def rnd_shift(value, shift):
    """Round half up, then arithmetic shift right (Python >> floors, like SV >>>)."""
    return (value + (1 << (shift - 1))) >> shift


def ideal_table(d):
    """Inverse of an ideal stage (G = 2) for decision d: x = y/2 + d Vref/2, in U."""
    return [(Y0 + DY * j) // 2 + d * HALF_VREF for j in range(NBREAK)]


def segment(y):
    """Index j in 0..15 of the segment that holds y (clamped: the ends extrapolate)."""
    return sum(1 for k in range(1, NBREAK - 1) if y >= Y0 + DY * k)


def interp(table, y):
    """Piecewise-linear inverse x = T(y), bit-exact with rtl/kudrel_interp.sv."""
    j = segment(y)
    r = y - (Y0 + DY * j)
    dt = table[j + 1] - table[j]
    return sat(table[j] + rnd_shift(dt * r * RECIP, RECIP_SHIFT), X_BITS)


def back_end(d4, d5, f, g=G_IDEAL):
    """x4 from the nominal-weight stages 4, 5 and the flash code f = 0..3."""
    y5 = (2 * f - 3) * 256
    x5 = sat(rnd_shift(y5 * g, G_SHIFT) + d5 * HALF_VREF, X_BITS)
    return sat(rnd_shift(x5 * g, G_SHIFT) + d4 * HALF_VREF, X_BITS)


class Tables:
    """Two banks (0: SPEED = 0, 1: SPEED = 1) x stages 1..3 x decisions -1, 0, +1 x 17 words, and g."""

    def __init__(self):
        self.t = {(b, k, d): ideal_table(d) for b in (0, 1) for k in (1, 2, 3) for d in (-1, 0, 1)}
        self.g = {0: G_IDEAL, 1: G_IDEAL}

    def write(self, addr, data):
        """The write port: addr = {bank, stage[1:0], dec[1:0], j[4:0]}, data 12-bit two's complement."""
        data &= (1 << WORD_BITS) - 1
        if data >> (WORD_BITS - 1):
            data -= 1 << WORD_BITS
        bank, stage, dec, j = addr >> 9 & 1, addr >> 7 & 3, addr >> 5 & 3, addr & 31
        if stage == 0:
            if dec == 0 and j == 0:
                self.g[bank] = data
        elif dec <= 2 and j < NBREAK:
            self.t[(bank, stage, dec - 1)][j] = data

    def read(self, addr):
        """The read port: the word at addr as 12 bits unsigned (TBL_Q), 0 where no word is.
        The RTL registers it: TBL_Q holds the word at the TBL_ADDR of the last CLK rising edge."""
        bank, stage, dec, j = addr >> 9 & 1, addr >> 7 & 3, addr >> 5 & 3, addr & 31
        if stage == 0:
            word = self.g[bank] if dec == 0 and j == 0 else 0
        elif dec <= 2 and j < NBREAK:
            word = self.t[(bank, stage, dec - 1)][j]
        else:
            word = 0
        return word & ((1 << WORD_BITS) - 1)


def address(bank, stage, d, j):
    """TBL_ADDR of a word: stage 1..3 (0 = weight), d -1..1, j 0..16."""
    return bank << 9 | stage << 7 | (d + 1) << 5 | j


def correct(tables, bank, d, f):
    """One sample: d = (d1..d5) in {-1, 0, 1}, f = 0..3. Returns (dout, ovr, x1)."""
    x = back_end(d[3], d[4], f, tables.g[bank])
    for k in (3, 2, 1):
        x = interp(tables.t[(bank, k, d[k - 1])], x)
    dout = sat(rnd_shift(x, 2), DOUT_BITS)
    return dout, int(abs(x) > VREF), x


def code7(dout):
    """The 7-bit output code: DOUT/4 + 64, saturated to 0..127."""
    return max(0, min(127, (dout >> 2) + 64))
