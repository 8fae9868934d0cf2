# =============================================================================
# loads.py  Node loads shared by the benches
# =============================================================================
# Each value is a capacitance to ground on every node named, written as the
# decks write it.

# Clock outputs
SERIALIZER = "60f"                  # serializer clock input, ck_p and ck_n
DIVIDER_CLOCK = "3f"                # TSPC clock pin on d2p and d2n
FEEDBACK = "3f"                     # fb wire to the PFD and count divider

# Tank and filter wiring
TANK = "8f"                         # tankp and tankn
PUMP_OUTPUT = "4f"                  # cp
FILTER_INT = "6f"                   # int
CONTROL = "5f"                      # vctrl

# Feedback divider chain
DIVIDER_INVERTER = "1f"             # d8b, the chain's inverter into div4's clock
