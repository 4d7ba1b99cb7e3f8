# Freeze the synthesized cells
# Timing-driven placement removes buffers and the repairs may resize or
# unbuffer, any of which would route a decoder that no bench simulates.
set_dont_touch [get_cells *]
