# ucf_s2cff_2: ucf_s2cff_1's rows with the output pair drawn as two fingers each (Q in the middle).
NROW = "M4 M5C M5 M3 . M9 M10 M8 . M14 M15 M19 M18 . M21 M23*2"
PROW = "M1 M2 M6 M7 . M11 M12 M13 . M16 M17 . . . M20 M22*2"
