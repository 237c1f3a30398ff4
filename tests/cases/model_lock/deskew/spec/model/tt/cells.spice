* The cells of bench model
* dsk_fine, extracted by Magic
