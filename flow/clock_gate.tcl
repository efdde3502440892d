# Replace the behavioural fujin_clock_gate with its synthesis view
read_verilog -overwrite $::env(FUJIN_CLOCK_GATE)
hierarchy -check -top $::env(DESIGN_NAME)
