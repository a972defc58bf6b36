[typical.pulse]
run = "cursors for three slew codes rather than four"
cursors_mv = [[0, 100, 20, 5, 2, 1, 0, 0, 0, 0], [0, 110, 22, 5, 2, 1, 0, 0, 0, 0], [0, 120, 24, 6, 2, 1, 0, 0, 0, 0]]
