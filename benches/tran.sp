.tran ${tstep} ${tstop} 0 ${tmax}
${meas}
${control}
.end
