# moiety-stack measurement helpers for the testbench post scripts
