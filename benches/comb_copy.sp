* copy ${i}: ${note}
V${i}dd vdd${i} 0 ${vdd}
V${i}a ${a} 0 PWL(${a_pwl})
${dut_line}
C${i}q ${q} 0 ${load}
