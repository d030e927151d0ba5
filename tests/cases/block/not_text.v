// Bytes that are not text
ÿþ
