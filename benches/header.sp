* ${title}
* generated from benches/header.sp: cell ${cell} (${kind} netlist ${digest}), corner ${corner}
.lib cornerMOSlv.lib ${lib}
.temp ${temp}
.option ${options}
${dut}
${extra}
