# An infinite float, which JSON cannot carry either
temp = -inf
