* ------------------------------------------------------------------------------
* timing.spice  sample timing of the monitor
* ------------------------------------------------------------------------------
.param cycle  = 1u        $ CLK, 1 MHz while gated on
.param cycles = 5         $ CLK cycles a sample
.param period = 100u      $ 10 kHz sampling
.param width  = 3u        $ EN from rise 0 to rise 3
.param tfire  = 2.5u      $ FIRE on fall 2
.param tread  = 2.95u     $ decision read, before EN and FIRE fall
.param edge   = 0.1n
