* HOST DRIVERS
rhost_start host_start start 1k
rhost_hold host_hold hold 1k
rhost_mem_en host_mem_en mem_en 1k
rhost_mem_we host_mem_we mem_we 1k
rhost_mem_addr0 host_mem_addr0 mem_addr0 1k
rhost_mem_addr1 host_mem_addr1 mem_addr1 1k
rhost_mem_addr2 host_mem_addr2 mem_addr2 1k
rhost_mem_addr3 host_mem_addr3 mem_addr3 1k
rhost_mem_addr4 host_mem_addr4 mem_addr4 1k
rhost_mem_addr5 host_mem_addr5 mem_addr5 1k
rhost_mem_wdata0 host_mem_wdata0 mem_wdata0 1k
rhost_mem_wdata1 host_mem_wdata1 mem_wdata1 1k
rhost_mem_wdata2 host_mem_wdata2 mem_wdata2 1k
rhost_mem_wdata3 host_mem_wdata3 mem_wdata3 1k
