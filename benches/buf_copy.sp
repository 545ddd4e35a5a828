* copy ${i}: ${note} -- CLK and D through kit buffers on their own supplies ("A Radiation-Tolerant D Flip-Flop Designed for Low-Voltage Applications", section 4.4 Power Consumption)
V${i}dd vdd${i} 0 ${vdd}
V${i}bc vbc${i} 0 ${vdd}
V${i}bd vbd${i} 0 ${vdd}
V${i}ck ck${i}_in 0 PWL(${clk_pwl})
V${i}d d${i}_in 0 PWL(${d_pwl})
X${i}bc ${clk} ck${i}_in vbc${i} 0 ${buf}
X${i}bd ${d} d${i}_in vbd${i} 0 ${buf}
${dut_line}
C${i}q ${q} 0 ${load}
${extra}
