* lane: line A's transmitter and channel, line B's channel and far end; line A's receiver, bench
* sources and line B's receiver pad load are added by the script
xtx I_IN Q_IN RSTB_TX DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 BE BO
+ DC0 DC1 DC2 DC3 DC4 DC5 DC6 DC7 DC8 PAD_A_TX CKP_TX CKN_TX CQP_TX CQN_TX VDD_TX 0 tx_slice

* data channel, pads at both ends
xsat PAD_A_TX 0 pad_shunt
xsbt PAD_B_TX 0 pad_shunt
xebt PAD_B_TX VDD_B 0 pad_esd
xdq PAD_A_TX PAD_B_TX PAD_A_RX PAD_B_RX 0 dq_channel
xsar PAD_A_RX 0 pad_shunt
xsbr PAD_B_RX 0 pad_shunt
xebr PAD_B_RX VDD_B 0 pad_esd
xtbr PAD_B_RX VDD_B 0 rx_termination
cwbt PAD_B_TX 0 20f    ; wire, as on line A's pads
cwbr PAD_B_RX 0 20f

* forwarded clock channels, pads at both ends
xeci CKP_TX VDD_TX 0 pad_esd
xecib CKN_TX VDD_TX 0 pad_esd
xecq CQP_TX VDD_TX 0 pad_esd
xecqb CQN_TX VDD_TX 0 pad_esd
xsci CKP_TX 0 pad_shunt
xscib CKN_TX 0 pad_shunt
xscq CQP_TX 0 pad_shunt
xscqb CQN_TX 0 pad_shunt
xchi CKP_TX CKN_TX CKP_RX CKN_RX 0 clock_channel
xchq CQP_TX CQN_TX CQP_RX CQN_RX 0 clock_channel
xeri CKP_RX VDD_RX 0 pad_esd
xerib CKN_RX VDD_RX 0 pad_esd
xerq CQP_RX VDD_RX 0 pad_esd
xerqb CQN_RX VDD_RX 0 pad_esd
xsri CKP_RX 0 pad_shunt
xsrib CKN_RX 0 pad_shunt
xsrq CQP_RX 0 pad_shunt
xsrqb CQN_RX 0 pad_shunt
