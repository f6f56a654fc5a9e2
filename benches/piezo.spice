* ============================================================================
* piezo.spice    Rated piezo source and board-level rail load
* ============================================================================

* ============================================================================
* Piezo harvester
* ============================================================================
* 50 uA peak at 500 Hz, pushed into p during the first half period
.subckt piezo_source p n
ip       n  p  sin(0 50u 500)
cp       p  n  2n
rp       p  n  1meg
.ends piezo_source

* ============================================================================
* Rail capacitor on the board
* ============================================================================
.subckt board rail gnd
cboard   rail esr 470n
resr     esr  gnd 1
.ends board
