* a deck whose "1 ps steps" is only a comment
* full form: 1 ps steps
V1 a 0 1
