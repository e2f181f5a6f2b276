Deck that refers to a model it never defines
xmissing a b nosuchmodel
.control
tran 1n 10n
.endc
.end
