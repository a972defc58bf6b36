[typical.pulse
run = "x"
cursors_mv = [1, 2
