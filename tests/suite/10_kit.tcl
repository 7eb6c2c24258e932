# The fixed kit generators give devices the kit's own DRC and LVS decks accept (and a C/B swap fails LVS).
check "kit: npn13G2 Nx=1,2,4, rppd, ptap1 clean in kit DRC, extracted by kit LVS, C/B swap caught" pass \
    {bash tests/kit/test_kit_devices.sh} "SUMMARY: * passed, 0 failed"
