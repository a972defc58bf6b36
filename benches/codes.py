# STAND-IN CODES
# Training picks hyst[1:0] and slew; until the logic's codes reach the transistor decks these are fixed here.
HYST_CODE = {"typical": 3, "slow": 2, "fast": 3}
SLEW_CODE = {"typical": 1, "slow": 3, "fast": 0}
