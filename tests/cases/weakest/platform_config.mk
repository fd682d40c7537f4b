# Made-up platform configuration for tests/test_weakest.py
export PROCESS = 130

# Cells the flow must not place
export DONT_USE_CELLS += \
    nokit__probe_1 nokit__probe_2 \
    nokit__iso_*  # isolation cells
export DONT_USE_CELLS += nokit__tap_?
DONT_USE_CELLS_EXTRA = nokit__not_this_one

export FILL_CELLS ?= nokit__fill_1
