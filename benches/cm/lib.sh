# shared by the case scripts

# .param words for a 6-bit code: bits NAME CODE
bits() {
    local name=$1 code=$2 i text=""
    for i in 0 1 2 3 4 5; do
        text+="$name$i=$(( (code >> i) & 1 )) "
    done
    echo "$text"
}
