# Reset landing spread under mismatch

With the rebuilt comparator the landing was within 12 mV at every corner, but ten mismatch
samples at tt spread it from -26.6 to +13.2 mV (sigma 11.4 mV), one sample outside 25 mV.
The release threshold comes from VQ_REP, a replica of the CSP's level-shift follower in the
bias block, and both followers and their 1 uA sources were minimum-area devices (1 um by 10 um
followers, 0.8 um by 2 um PMOS sources), so the replica and the real level shift differed by
up to 30 mV.

Fix: both followers are 2 um by 20 um, their PMOS sources 4 um by 10 um and the follower's
NMOS mirror 4 um by 16 um, at the same W/L. The sigma fell to 4.7 mV. The larger devices
moved the systematic offset by about 20 mV, and the release tap moved from 8 to 6 ladder
units to take it up (deadtime at four corners and under ten samples).
