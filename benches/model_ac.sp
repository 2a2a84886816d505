* model bench: the model's s-parameters
* card.sp holds the model's card with the block parameters

.include card.sp

nlna rfin rfout lna
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 401 0.1g 20.1g
wrdata model_sp.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
