# pins on the top and bottom edges, where the ring carries no via stacks down
# to the pin layers; on the sides a pin met a Metal1 followpin stack at 0.1 um
set_io_pin_constraint -region bottom:* -pin_names {clk rst_n comp track}
set_io_pin_constraint -region top:* -pin_names {trim[*] trim_half fine_seg[*] fine_div[*] az latch ready track_limit comp_on}
