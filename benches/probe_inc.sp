* probe include
