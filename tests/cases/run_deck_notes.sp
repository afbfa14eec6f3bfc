run_deck test: printed lines between operating-point notes

* =============================================================================
* run_deck_notes.sp: 200 printed lines, each op adds a note
* =============================================================================

v1 a 0 dc 1 pwl(0 0 1u 1)
r1 a 0 1k

.control
set num_threads=1
repeat 200
  op
  let level = v(a) * 1000
  echo "printed_level_of_the_node_a_in_millivolts = $&level"
end
.endc

.end
