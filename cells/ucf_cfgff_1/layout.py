# ucf_cfgff_1 placement: SE inverter and AOI22 scan mux (gate columns D SEB SE SI in both rows),
# then ucf_s2cff_1's rows with its data gates on DMB.
NROW = "MSN . MAN1 MAN2 MAN3 MAN4 . M4 M5C M5 M3 . M9 M10 M8 . M14 M15 M19 M18 . M21 M23"
PROW = "MSP . MAP1 MAP2 MAP3 MAP4 . M1 M2 M6 M7 . M11 M12 M13 . M16 M17 . . . M20 M22"
