# =============================================================================
# ends.py  Supply and temperature ends of the rating
# =============================================================================
SUPPLY      = (1.71, 1.89)          # V
TEMPERATURE = (-40.0, 105.0)        # C

COLD = (SUPPLY[0], TEMPERATURE[0])  # low supply, cold
HOT  = (SUPPLY[1], TEMPERATURE[1])  # high supply, hot

# Every supply end at every temperature end, as (vdd, temp)
FOUR = tuple((vdd, temp) for vdd in SUPPLY for temp in TEMPERATURE)
