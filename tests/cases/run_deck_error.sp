run_deck test: a vector that does not exist

* =============================================================================
* run_deck_error.sp: op, then a missing vector in an expression
* =============================================================================

v1 a 0 dc 1
r1 a 0 1k

.control
set num_threads=1
op
let doubled = 2 * nowhere
.endc

.end
