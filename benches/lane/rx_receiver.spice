* lane: the receive slice on line A's far end
xrx PAD_A_RX CKP_RX CKN_RX CQP_RX CQN_RX
+ TD0 TD1 TD2 TD3 TD4 TD5 TD6 TD7 TD8 TD9 TD10 TD11 TD12 TD13 TD14 TD15 SDI SDQ
+ TE0 TE1 TE2 TE3 TE4 TE5 TE6 TE7 TE8 TE9 TE10 TE11 TE12 TE13 TE14 TE15 SEI SEQ
+ VC0 VC1 VC2 VC3 VC4 VC5 RSTB_RX RXD0 RXD1 RXD2 RXD3 RXD4 RXD5 RXD6 RXD7
+ RXE0 RXE1 RXE2 RXE3 RXE4 RXE5 RXE6 RXE7 RXCLK250 VREF PRE_P PRE_N CLK_D CLK_DB VDD_RX 0 rx_slice
