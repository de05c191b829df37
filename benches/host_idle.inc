* START AND HOLD
vstart start_source 0 pwl(0 0 {t_start} 0 {t_start + 1n} {vdd} {t_start + 50n} {vdd} {t_start + 51n} 0)
rstart start_source start 1k
vhold hold_source 0 {vdd * hold_level}
rhold hold_source hold 1k

* MEMORY PORT UNUSED
rmem_en mem_en 0 1k
rmem_we mem_we 0 1k
rmem_addr0 mem_addr0 0 1k
rmem_addr1 mem_addr1 0 1k
rmem_addr2 mem_addr2 0 1k
rmem_addr3 mem_addr3 0 1k
rmem_addr4 mem_addr4 0 1k
rmem_addr5 mem_addr5 0 1k
rmem_wdata0 mem_wdata0 0 1k
rmem_wdata1 mem_wdata1 0 1k
rmem_wdata2 mem_wdata2 0 1k
rmem_wdata3 mem_wdata3 0 1k
