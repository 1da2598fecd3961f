* model card with a text in a number field
.model lnafit lna
+ gin=1e-06
+ cin=5.8e-14
+ gm=1.3x5
+ a3=-150
