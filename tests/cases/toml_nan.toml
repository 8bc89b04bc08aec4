# A float that JSON cannot carry
vdd = nan
