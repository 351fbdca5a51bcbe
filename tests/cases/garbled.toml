[design
name = "ref
kit = sky130
