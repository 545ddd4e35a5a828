* copy ${i}: ${note}
V${i}dd vdd${i} 0 ${vdd}
V${i}ck ${clk} 0 PWL(${clk_pwl})
V${i}d ${d} 0 PWL(${d_pwl})
${dut_line}
C${i}q ${q} 0 ${load}
${extra}
