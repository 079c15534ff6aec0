# PD name merge

## Seen

The buffered power-down output of sb_ctrl was first named pd, beside the pin PD. The two merged into one node and the ninth port of the subcircuit was left unconnected.

## Cause

ngspice folds node names to lower case. A port named pd and the pin PD of the same subcircuit are therefore one node.

## Fix

The buffered output of sb_ctrl is named pd_buf. The top level routes the net pd_buf to the pd port of sb_startup.
