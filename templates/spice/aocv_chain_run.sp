* {{label}}
{{changes}}
tran {{step}} {{stop}} 0 {{max_step}}
{{measures}}
