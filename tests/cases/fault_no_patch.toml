# A fault without its patch
[[fault]]
name = "lonely"
fails = "spec:fpn"
