# A document with nothing but this comment
