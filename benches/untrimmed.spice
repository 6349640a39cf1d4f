* untrimmed trim code, read by every deck and by benchlib
.param untrimmed_code=13
