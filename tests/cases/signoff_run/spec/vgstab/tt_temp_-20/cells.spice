* The cells of bench vgstab
* vgamp
