# ucf_s2cff_1 placement: device names left to right in each diffusion row (engine: ucfg/layout).
# Master (net1), pseudo clock (net2), slave (QN) and output run left to right in both rows so
# that most gate nets cross the channel only once; '.' opens a routing column between stages.
# The output pair M22/M23 shares its Q column, so Q is one straight Metal1 strap.
NROW = "M4 M5C M5 M3 . M9 M10 M8 . M14 M15 M19 M18 . M21 M23"
PROW = "M1 M2 M6 M7 . M11 M12 M13 . M16 M17 . . . M20 M22"
