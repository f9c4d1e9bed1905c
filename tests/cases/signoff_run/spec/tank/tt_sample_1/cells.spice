* The cells of bench tank
* lmv, extracted by the project
* lmv
* bank, extracted by the project
* bank
* vgamp
* bias
* startup
