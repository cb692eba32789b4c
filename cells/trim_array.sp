* Trim resistor array
* Written by trim_array.py: edit the generator, not this file
* Each unit is 3 parallel stripes of 5.73 by 5.825 um
.subckt trim_array top bot t0 t1 t2 t3 t4 vss

* Fixed string, 76 units
xrf1a top f1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf1b top f1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf1c top f1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf2a f1 f2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf2b f1 f2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf2c f1 f2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf3a f2 f3 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf3b f2 f3 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf3c f2 f3 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf4a f3 f4 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf4b f3 f4 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf4c f3 f4 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf5a f4 f5 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf5b f4 f5 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf5c f4 f5 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf6a f5 f6 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf6b f5 f6 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf6c f5 f6 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf7a f6 f7 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf7b f6 f7 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf7c f6 f7 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf8a f7 f8 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf8b f7 f8 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf8c f7 f8 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf9a f8 f9 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf9b f8 f9 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf9c f8 f9 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf10a f9 f10 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf10b f9 f10 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf10c f9 f10 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf11a f10 f11 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf11b f10 f11 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf11c f10 f11 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf12a f11 f12 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf12b f11 f12 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf12c f11 f12 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf13a f12 f13 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf13b f12 f13 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf13c f12 f13 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf14a f13 f14 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf14b f13 f14 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf14c f13 f14 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf15a f14 f15 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf15b f14 f15 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf15c f14 f15 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf16a f15 f16 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf16b f15 f16 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf16c f15 f16 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf17a f16 f17 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf17b f16 f17 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf17c f16 f17 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf18a f17 f18 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf18b f17 f18 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf18c f17 f18 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf19a f18 f19 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf19b f18 f19 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf19c f18 f19 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf20a f19 f20 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf20b f19 f20 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf20c f19 f20 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf21a f20 f21 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf21b f20 f21 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf21c f20 f21 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf22a f21 f22 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf22b f21 f22 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf22c f21 f22 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf23a f22 f23 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf23b f22 f23 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf23c f22 f23 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf24a f23 f24 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf24b f23 f24 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf24c f23 f24 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf25a f24 f25 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf25b f24 f25 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf25c f24 f25 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf26a f25 f26 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf26b f25 f26 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf26c f25 f26 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf27a f26 f27 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf27b f26 f27 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf27c f26 f27 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf28a f27 f28 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf28b f27 f28 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf28c f27 f28 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf29a f28 f29 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf29b f28 f29 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf29c f28 f29 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf30a f29 f30 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf30b f29 f30 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf30c f29 f30 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf31a f30 f31 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf31b f30 f31 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf31c f30 f31 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf32a f31 f32 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf32b f31 f32 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf32c f31 f32 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf33a f32 f33 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf33b f32 f33 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf33c f32 f33 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf34a f33 f34 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf34b f33 f34 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf34c f33 f34 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf35a f34 f35 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf35b f34 f35 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf35c f34 f35 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf36a f35 f36 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf36b f35 f36 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf36c f35 f36 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf37a f36 f37 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf37b f36 f37 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf37c f36 f37 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf38a f37 f38 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf38b f37 f38 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf38c f37 f38 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf39a f38 f39 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf39b f38 f39 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf39c f38 f39 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf40a f39 f40 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf40b f39 f40 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf40c f39 f40 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf41a f40 f41 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf41b f40 f41 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf41c f40 f41 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf42a f41 f42 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf42b f41 f42 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf42c f41 f42 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf43a f42 f43 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf43b f42 f43 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf43c f42 f43 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf44a f43 f44 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf44b f43 f44 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf44c f43 f44 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf45a f44 f45 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf45b f44 f45 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf45c f44 f45 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf46a f45 f46 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf46b f45 f46 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf46c f45 f46 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf47a f46 f47 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf47b f46 f47 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf47c f46 f47 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf48a f47 f48 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf48b f47 f48 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf48c f47 f48 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf49a f48 f49 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf49b f48 f49 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf49c f48 f49 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf50a f49 f50 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf50b f49 f50 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf50c f49 f50 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf51a f50 f51 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf51b f50 f51 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf51c f50 f51 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf52a f51 f52 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf52b f51 f52 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf52c f51 f52 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf53a f52 f53 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf53b f52 f53 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf53c f52 f53 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf54a f53 f54 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf54b f53 f54 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf54c f53 f54 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf55a f54 f55 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf55b f54 f55 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf55c f54 f55 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf56a f55 f56 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf56b f55 f56 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf56c f55 f56 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf57a f56 f57 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf57b f56 f57 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf57c f56 f57 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf58a f57 f58 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf58b f57 f58 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf58c f57 f58 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf59a f58 f59 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf59b f58 f59 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf59c f58 f59 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf60a f59 f60 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf60b f59 f60 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf60c f59 f60 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf61a f60 f61 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf61b f60 f61 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf61c f60 f61 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf62a f61 f62 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf62b f61 f62 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf62c f61 f62 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf63a f62 f63 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf63b f62 f63 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf63c f62 f63 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf64a f63 f64 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf64b f63 f64 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf64c f63 f64 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf65a f64 f65 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf65b f64 f65 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf65c f64 f65 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf66a f65 f66 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf66b f65 f66 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf66c f65 f66 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf67a f66 f67 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf67b f66 f67 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf67c f66 f67 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf68a f67 f68 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf68b f67 f68 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf68c f67 f68 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf69a f68 f69 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf69b f68 f69 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf69c f68 f69 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf70a f69 f70 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf70b f69 f70 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf70c f69 f70 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf71a f70 f71 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf71b f70 f71 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf71c f70 f71 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf72a f71 f72 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf72b f71 f72 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf72c f71 f72 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf73a f72 f73 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf73b f72 f73 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf73c f72 f73 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf74a f73 f74 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf74b f73 f74 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf74c f73 f74 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf75a f74 f75 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf75b f74 f75 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf75c f74 f75 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf76a f75 f76 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf76b f75 f76 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrf76c f75 f76 vss sky130_fd_pr__res_high_po w=5.73 l=5.825

* Segment of bit 4, 16 units
xrs4_1a f76 s4_1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_1b f76 s4_1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_1c f76 s4_1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_2a s4_1 s4_2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_2b s4_1 s4_2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_2c s4_1 s4_2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_3a s4_2 s4_3 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_3b s4_2 s4_3 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_3c s4_2 s4_3 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_4a s4_3 s4_4 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_4b s4_3 s4_4 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_4c s4_3 s4_4 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_5a s4_4 s4_5 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_5b s4_4 s4_5 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_5c s4_4 s4_5 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_6a s4_5 s4_6 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_6b s4_5 s4_6 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_6c s4_5 s4_6 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_7a s4_6 s4_7 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_7b s4_6 s4_7 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_7c s4_6 s4_7 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_8a s4_7 s4_8 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_8b s4_7 s4_8 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_8c s4_7 s4_8 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_9a s4_8 s4_9 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_9b s4_8 s4_9 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_9c s4_8 s4_9 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_10a s4_9 s4_10 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_10b s4_9 s4_10 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_10c s4_9 s4_10 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_11a s4_10 s4_11 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_11b s4_10 s4_11 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_11c s4_10 s4_11 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_12a s4_11 s4_12 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_12b s4_11 s4_12 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_12c s4_11 s4_12 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_13a s4_12 s4_13 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_13b s4_12 s4_13 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_13c s4_12 s4_13 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_14a s4_13 s4_14 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_14b s4_13 s4_14 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_14c s4_13 s4_14 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_15a s4_14 s4_15 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_15b s4_14 s4_15 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_15c s4_14 s4_15 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_16a s4_15 s4_16 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_16b s4_15 s4_16 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs4_16c s4_15 s4_16 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
* Switch of bit 4, under 2.5% of its segment at 1.62 V
xsw4_1 f76 t4 s4_16 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw4_2 f76 t4 s4_16 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw4_3 f76 t4 s4_16 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Segment of bit 3, 8 units
xrs3_1a s4_16 s3_1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_1b s4_16 s3_1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_1c s4_16 s3_1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_2a s3_1 s3_2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_2b s3_1 s3_2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_2c s3_1 s3_2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_3a s3_2 s3_3 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_3b s3_2 s3_3 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_3c s3_2 s3_3 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_4a s3_3 s3_4 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_4b s3_3 s3_4 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_4c s3_3 s3_4 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_5a s3_4 s3_5 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_5b s3_4 s3_5 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_5c s3_4 s3_5 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_6a s3_5 s3_6 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_6b s3_5 s3_6 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_6c s3_5 s3_6 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_7a s3_6 s3_7 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_7b s3_6 s3_7 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_7c s3_6 s3_7 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_8a s3_7 s3_8 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_8b s3_7 s3_8 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs3_8c s3_7 s3_8 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
* Switch of bit 3, under 2.5% of its segment at 1.62 V
xsw3_1 s4_16 t3 s3_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3_2 s4_16 t3 s3_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3_3 s4_16 t3 s3_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3_4 s4_16 t3 s3_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw3_5 s4_16 t3 s3_8 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Segment of bit 2, 4 units
xrs2_1a s3_8 s2_1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs2_1b s3_8 s2_1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs2_1c s3_8 s2_1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs2_2a s2_1 s2_2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs2_2b s2_1 s2_2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs2_2c s2_1 s2_2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs2_3a s2_2 s2_3 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs2_3b s2_2 s2_3 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs2_3c s2_2 s2_3 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs2_4a s2_3 s2_4 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs2_4b s2_3 s2_4 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs2_4c s2_3 s2_4 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
* Switch of bit 2, under 2.5% of its segment at 1.62 V
xsw2_1 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_2 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_3 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_4 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_5 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_6 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_7 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_8 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw2_9 s3_8 t2 s2_4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Segment of bit 1, 2 units
xrs1_1a s2_4 s1_1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs1_1b s2_4 s1_1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs1_1c s2_4 s1_1 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs1_2a s1_1 s1_2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs1_2b s1_1 s1_2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs1_2c s1_1 s1_2 vss sky130_fd_pr__res_high_po w=5.73 l=5.825
* Switch of bit 1, under 2.5% of its segment at 1.62 V
xsw1_1 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_2 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_3 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_4 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_5 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_6 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_7 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_8 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_9 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_10 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_11 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_12 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_13 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_14 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_15 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_16 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_17 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsw1_18 s2_4 t1 s1_2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Segment of bit 0, 1 units
xrs0_1a s1_2 bot vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs0_1b s1_2 bot vss sky130_fd_pr__res_high_po w=5.73 l=5.825
xrs0_1c s1_2 bot vss sky130_fd_pr__res_high_po w=5.73 l=5.825
* Switch of bit 0, under 2.5% of its segment at 1.62 V
xsw0_1 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_2 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_3 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_4 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_5 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_6 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_7 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_8 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_9 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_10 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_11 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_12 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_13 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_14 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_15 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_16 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_17 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsw0_18 s1_2 t0 bot vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends trim_array
