Budgets
=======

The PLL is sized from the converter that it clocks, not from one SNR figure.
``mach-skew budget`` reads the converter in ``design/converter.toml`` and
works out how much back-off the input needs, how much timing error, gain
mismatch and offset the slices may then have, and how the timing error is
shared between the static skew of the phases, the periodic error that the
pump's ripple puts on the VCO, and random jitter. The method is that of
"Practical Considerations for Application Specific Time Interleaved ADCs"
(Buchwald), sections III.D to III.H.

.. list-table:: The converter file
   :header-rows: 1

   * - Key
     - Meaning
     - Default
   * - noise_bits
     - additive noise floor, in bits of a full-scale sine (1 to 32)
     - 10
   * - slices
     - interleaved slices, at least 2
     - 4
   * - fs
     - aggregate sample rate, Hz
     - 200e6
   * - f_max
     - highest input frequency, Hz, at most fs/2
     - 100e6
   * - channel_bw
     - bandwidth of one channel, Hz, at most fs/2
     - 6e6
   * - f_ref, divide
     - reference clock (Hz) and feedback divide ratio; f_ref × divide must equal fs
     - 12.5e6, 16
   * - offset_margin_bits
     - margin of the offset correction over the in-band noise
     - 1
   * - [shares] static_skew_ps
     - rms skew of the phases, the phase_skew row
     - 3.0
   * - [shares] periodic_ps
     - rms periodic error at f_ref
     - 1.0

A wrong, missing or unknown key stops the tool with a one-line message and
exit status 2, before anything is printed.

Back-off
--------

Many independent channels add up to a Gaussian input, so the converter sees a
signal of rms σ against a full scale of ±1. Its error is the additive noise,
q²/12 with q = 2/2ⁿ (the noise of n bits, which gives a full-scale sine an SNR
of 6.02 n + 1.76 dB), plus the clipping error of the paper's equation 3. For
a Gaussian the clipping error has a closed form. With a = 1/σ each rail gives

.. math::

   \sigma^2 \left[ (1 + a^2)\, Q(a) - a\, \varphi(a) \right]

and the tool picks the σ that maximises σ² / (q²/12 + clipping error) with
scipy's bounded scalar search. The back-off is reported in dBFS (σ against the
full-scale peak) and against a full-scale sine, whose rms is 3.01 dB lower.

The optimum is flat. For 10 bits the SNR is 51.559 dB at 13.05 dBFS, 51.555 dB
at 13.0 dBFS and 51.527 dB at 12.9 dBFS, and it falls off faster on the loud
side because clipping grows quickly. The table prints two decimals, so the
architecture's 13.0 dBFS reads 13.05 here.

Figure 12 of the paper reads 11 dBFS for 6.3-bit noise and 12 dBFS for 8.3-bit
noise. The closed form gives 10.60 and 12.07 dBFS, and a fixed-seed Monte Carlo
of a clipped Gaussian finds 10.58 dBFS at 6.3 bits. The differences of 0.40
and 0.07 dB lie inside the 0.5 dB that the test allows for reading the figure.

The paper's sections III.E and III.G use 15 dBFS (12 dB against a sine) as the
back-off of a 10-bit converter without deriving it. Section III.E notes that
front-end distortion moves the optimum to a lower signal, which may account
for the 2 dB. The tool has no distortion profile, so it uses the optimum of
an ideal converter. That is
the stricter choice for every multiplicative error, because less back-off
means less relief. At 15 dBFS the default converter's skew budget would be
8.74 ps instead of 6.99 ps.

Skew, gain and offset
---------------------

A timing error Δt moves a sample by Δt times the slope of the signal, so skew
is multiplicative. For a tone at f_in equation 5 gives 1/SNR = 2π f_in Δt. A
flat spectrum up to f_max has one third of the slope power of a tone at f_max,
which relieves the requirement by 10 log 3 = 4.77 dB, and the back-off against
a sine relieves it by the same number of dB. The skew SNR is therefore the
additive SNR less the back-off against a sine less 4.77 dB, and equation 6
turns it into the rms skew at f_max. At that skew the skew error of the
broadband input equals the additive noise, so the SNR with both falls by
about 3 dB. The tool prints that figure as well.

The tool refuses a budget whose skew SNR is under 10 dB (2π f_max Δt above
0.32 rad), because equation 5 is first order in the skew. Converters of fewer
than 3 bits reach that limit.

Gain mismatch is multiplicative too, but has no slope factor, so its target
is the additive SNR less the back-off against a sine (section III.G). It is
printed in dB and as the rms gain mismatch of the slices in percent.

The offsets of the slices form tones at multiples of fs / slices, which fall
in the bins up to fs/2, so each must stay under the noise of one channel. The
paper's equation 8 gives the resolution of the offset correction in bits:

.. math::

   n_{offset} = n_{noise} + n_{margin}
     + \frac{1}{6.02}\, 10 \log \frac{f_s / 2}{f_{BW}}
     - \frac{1}{6.02}\, 10 \log \left\lfloor \frac{N_{slice}}{2} \right\rfloor

The paper writes N/2. An odd slice count has (N − 1)/2 such bins, so the tool
rounds down. The rms offset that this allows is 1 / (2ⁿ √12) of the
full-scale range, which the table prints in ppm.

Split of the skew budget
------------------------

Every error of the sampling instants adds in power against the skew budget:
the static skew of the four phases, the periodic error that the pump's ripple
puts on the VCO at f_ref and its harmonics, and the random jitter of the
clock. The first two are set in the converter file. The static skew share is
the phase_skew row, and a test holds the two equal. The periodic share of
1 ps rms is about −61 dBc on a 200 MHz carrier. Random jitter gets the rest,
√(7.0² − 3² − 1²) ≈ 6.2 ps, which the loop step shares among the filter
resistor, the VCO's control path, the ring and the pump. Shares that leave
nothing for random jitter stop the tool.

The default converter
---------------------

This table was printed by ``mach-skew budget design/converter.toml`` at
commit 5e33b25.

.. code-block:: text

   mach-skew budget design/converter.toml
   4 slices at fs = 200 MHz, f_ref = 12.5 MHz x 16

   additive SNR       61.97  dB      10 bits of noise
   best back-off      13.05  dBFS    Gaussian input, rms against the full-scale peak
     against a sine   10.04  dB      against a full-scale sine
     SNR there        51.56  dB      noise and clipping
   skew SNR           47.15  dB      less the back-off and 4.77 dB broadband relief
   skew budget         6.99  ps rms  at f_max = 100 MHz
     SNR with it      48.73  dB      noise, clipping and skew at the budget
   gain target        51.92  dB      rms slice gain mismatch under 0.253 %
   offset resolution  12.53  bits    rms offset under 48.8 ppm of the full-scale range (1 bit margin, 6 MHz channels)
   static skew         3.00  ps rms  share: phase_skew row, rms of the four phases
   periodic error      1.00  ps rms  share: reference spur
   random jitter       6.23  ps rms  share: absolute jitter, the remainder

The PLL's whole sampling-time error must stay within 6.99 ps rms. The phase
generator gets 3 ps of it, and the loop must keep its absolute jitter within
6.23 ps with the periodic error within 1 ps.

Tests
-----

``tests/test_budget.py`` holds the chain to the paper's worked values and to
second opinions. The figures below were printed at the end of
``pytest tests/test_budget.py`` at commit 5e33b25.

.. list-table:: Worked values and second opinions
   :header-rows: 1

   * - Figure
     - Reference
     - mach-skew
     - Held to
   * - rms skew, 62 dB at 1 GHz
     - 126 fs (III.F)
     - 126.4 fs
     - 0.5 %
   * - rms skew after 12 dB back-off and 4.77 dB relief
     - 869 fs (III.F)
     - 871.7 fs
     - 0.5 %
   * - offset resolution, 10 bits, 3.6 GHz, 6 MHz, 4 slices
     - 14.6 bits (III.H)
     - 14.61 bits
     - 0.05 bit
   * - best back-off, 6.3 bits
     - 11 dBFS (Figure 12)
     - 10.60 dBFS
     - 0.5 dB, a listed miss beyond
   * - best back-off, 8.3 bits
     - 12 dBFS (Figure 12)
     - 12.07 dBFS
     - 0.5 dB, a listed miss beyond
   * - ±2σ spread of the 869 fs skew
     - 3.75 ps (III.F)
     - 3.49 ps
     - printed only
   * - clipping error, σ from 0.15 to 2
     - numerical integration of equation 3
     - closed form
     - 1e-7 relative
   * - clipping error, σ = 0.35, 0.5, 0.7
     - Monte Carlo, 2 million samples, seed 20261220
     - closed form
     - 4 standard errors, each under 3 %
   * - best back-off, 6.3 bits
     - Monte Carlo on a 0.02 dB grid: 10.58 dBFS
     - 10.60 dBFS
     - 0.1 dB
   * - tone SNR with 3 ps skew at 99.01 MHz
     - four-slice sampler and FFT: 54.58 dB
     - equation 5: 54.58 dB
     - 0.3 dB
   * - broadband skew error at the default budget
     - four-slice sampler, 256 random tones: +0.03 dB from the noise floor
     - equation 6 with the relief: 0 dB
     - 0.3 dB

The paper's 3.75 ps does not follow from ±2σ of its 869 fs, which is 3.48 ps,
so it is printed beside ours and never asserted. The planted fault
``skew_relief_dropped`` (``tests/faults/skew_relief_dropped.patch``) removes
the 4.77 dB relief, and signoff's faults check runs the 869 fs test on the
patched copy, which then prints 503.3 fs.
