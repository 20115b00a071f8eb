Test deck with one project include
* ==============================================================================
* top.sp : test case for the deck writer
* ==============================================================================
.include $ROOT/tests/cases/decks/level.spice
.param frames = 64
.param tstop  = {frames*1u}
.model seq d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/seq.vvp"]
.end
