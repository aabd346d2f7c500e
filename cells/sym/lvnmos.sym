v {xschem version=3.4.7 file_version=1.2
Low-voltage NMOS with junction areas
}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
template="name=N1
model=sg13_lv_nmos
spiceprefix=X
w=0.15u
l=0.13u
ng=1
m=1
as=0
ad=0
ps=0
pd=0
"
}
V {}
S {}
E {}
L 4 -20 0 -8.75 0 {}
L 4 -8.75 -12.5 -8.75 12.5 {}
L 4 -2.5 -17.5 -2.5 -8.75 {}
L 4 -2.5 -4.375 -2.5 4.375 {}
L 4 -2.5 8.75 -2.5 17.5 {}
L 4 -2.5 -12.5 20 -12.5 {}
L 4 20 -12.5 20 -30 {}
L 4 -2.5 12.5 20 12.5 {}
L 4 20 12.5 20 30 {}
L 4 -2.5 0 20 0 {}
P 4 4 -1.25 0 6.25 -3.75 6.25 3.75 -1.25 0 {fill=true}
B 5 17.5 -32.5 22.5 -27.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 27.5 22.5 32.5 {name=S dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=B dir=in}
T {@name} -15 -45 0 1 0.2 0.2 {}
T {w=@w l=@l} -15 -32.5 0 1 0.15 0.15 {layer=13}
T {ng=@ng m=@m} -15 -22.5 0 1 0.15 0.15 {layer=13}
T {as=@as ad=@ad} -15 10 0 1 0.15 0.15 {layer=13}
T {ps=@ps pd=@pd} -15 18.75 0 1 0.15 0.15 {layer=13}
T {@model} -15 27.5 0 1 0.15 0.15 {layer=13}
