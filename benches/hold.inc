* the comparator's hold latch as a decision left it: the latch's balanced state, both
* outputs near 1.6 V, solves the operating point too, and a transient from it leaves
* that state at an instant set by round-off (doc/design_notes.rst, "Comparator hold
* latch at the operating point"); .ic holds cout low through the transient's
* operating point only, so the transient starts from a decision and cout is free after it
.ic v(xmira.cout)=0
