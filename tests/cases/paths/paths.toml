# Whole timed paths of clkinv_8 and a221oi_2, on the fitted met1 line or with no wire. Each starts
# at a port with the slew of its input_slew_ns through a pre-driver, and ends at a last cell loaded
# with 0.5 fF.

# sixteen stages, each on 100 um with a fanout of four at its far end
[[path]]
name = "fanout4_met1_100"
cell = "clkinv_8"
input = "A"
output = "Y"
stages = 16
layer = "met1"
length_um = 100.0
sections = 20
side_receivers = 3
side_load_ff = 5.0
end_load_ff = 0.5
input_slew_ns = 0.1

# sixteen stages, each on 500 um and on 700 um with a fanout of four at its far end
[[path]]
name = "fanout4_met1_500"
cell = "clkinv_8"
input = "A"
output = "Y"
stages = 16
layer = "met1"
length_um = 500.0
sections = 51
side_receivers = 3
side_load_ff = 5.0
end_load_ff = 0.5
input_slew_ns = 0.1

[[path]]
name = "fanout4_met1_700"
cell = "clkinv_8"
input = "A"
output = "Y"
stages = 16
layer = "met1"
length_um = 700.0
sections = 71
side_receivers = 3
side_load_ff = 5.0
end_load_ff = 0.5
input_slew_ns = 0.1

# twenty-four stages, each on 500 um with no fanout
[[path]]
name = "chain_met1_500"
cell = "clkinv_8"
input = "A"
output = "Y"
stages = 24
layer = "met1"
length_um = 500.0
sections = 51
end_load_ff = 0.5
input_slew_ns = 0.1

# twenty stages with no wire, each driving the next alone
[[path]]
name = "chain_fanout1"
cell = "clkinv_8"
input = "A"
output = "Y"
stages = 20
end_load_ff = 0.5
input_slew_ns = 0.1

# twenty stages with no wire, each with a fanout of four
[[path]]
name = "fanout4_no_wire"
cell = "clkinv_8"
input = "A"
output = "Y"
stages = 20
side_receivers = 3
side_load_ff = 5.0
end_load_ff = 0.5
input_slew_ns = 0.1

# twelve a221oi_2 from A1 to Y with no wire, in the slowest side state of A1
[[path]]
name = "a221oi_2_chain"
cell = "a221oi_2"
input = "A1"
output = "Y"
sides = { A2 = true, B1 = true, B2 = false, C1 = false }
stages = 12
end_load_ff = 0.5
input_slew_ns = 0.1

# short chains from slow ports, where the pre-driver's stage weighs most
[[path]]
name = "chain2_from_1500ps"
cell = "clkinv_8"
input = "A"
output = "Y"
stages = 2
end_load_ff = 0.5
input_slew_ns = 1.5

[[path]]
name = "chain8_from_500ps"
cell = "clkinv_8"
input = "A"
output = "Y"
stages = 8
end_load_ff = 0.5
input_slew_ns = 0.5

[[path]]
name = "chain8_from_1500ps"
cell = "clkinv_8"
input = "A"
output = "Y"
stages = 8
end_load_ff = 0.5
input_slew_ns = 1.5

[[path]]
name = "fanout4_chain8_from_1500ps"
cell = "clkinv_8"
input = "A"
output = "Y"
stages = 8
side_receivers = 3
side_load_ff = 5.0
end_load_ff = 0.5
input_slew_ns = 1.5

# two stages with a fanout of four from a slow port, where no rising-output stage offsets the
# falling-output stages, with side receivers of 5 fF and of 20 fF
[[path]]
name = "fanout4_chain2_from_1500ps"
cell = "clkinv_8"
input = "A"
output = "Y"
stages = 2
side_receivers = 3
side_load_ff = 5.0
end_load_ff = 0.5
input_slew_ns = 1.5

[[path]]
name = "fanout4_chain2_20ff_from_1500ps"
cell = "clkinv_8"
input = "A"
output = "Y"
stages = 2
side_receivers = 3
side_load_ff = 20.0
end_load_ff = 0.5
input_slew_ns = 1.5
