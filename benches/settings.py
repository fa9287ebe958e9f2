# ------------------------------------------------------------------------------
# settings.py   simulator settings shared by the transistor benches
# ------------------------------------------------------------------------------

# A 1 TOhm shunt on every node lets source stepping find the operating point at
# ss and 0 C, where the stopped ring and the dynamic divider nodes float. It
# draws under a picoampere.
SHUNT = "rshunt=1e12"

# wrdata with named columns; nine printed digits can repeat a time stamp
# after a very short step, so it prints 15
WRITE_SETTINGS = ["set wr_singlescale", "set wr_vecnames", "set numdgt=15"]

# Maximum step and tolerances of every transistor run whose figure feeds
# another run's, from the ring's convergence test.
# 2 ps: 800 ppm slow, under 1 ppm of wander, 0.6 to 0.8 times the CPU of 1 ps.
TRANSISTOR_MAX_STEP = 2e-12
TRANSISTOR_OPTIONS  = ""
# the solver of those runs, Sparse after a stop (benches/spice.py)
TRANSISTOR_SOLVER   = "klu"
