* Port order for the extraction writer's tests
.subckt powerstage pdrive ndrive sw vin pgnd
+ well substrate
.ends powerstage
