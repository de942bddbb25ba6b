//! Target expressions in `x`: numbers, `pi`, `+ - * /`, parentheses and the functions sin, cos,
//! exp, sqrt, abs, min and max. The grammar is a subset of Python's, so a study script can
//! evaluate the same text.

#[derive(Clone, Debug, PartialEq)]
pub enum Expression {
    Number(f64),
    Input,
    Negate(Box<Expression>),
    Binary(char, Box<Expression>, Box<Expression>),
    Call(Function, Vec<Expression>),
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Function {
    Sin,
    Cos,
    Exp,
    Sqrt,
    Abs,
    Min,
    Max,
}

impl Function {
    fn named(name: &str) -> Option<(Function, usize)> {
        Some(match name {
            "sin" => (Function::Sin, 1),
            "cos" => (Function::Cos, 1),
            "exp" => (Function::Exp, 1),
            "sqrt" => (Function::Sqrt, 1),
            "abs" => (Function::Abs, 1),
            "min" => (Function::Min, 2),
            "max" => (Function::Max, 2),
            _ => return None,
        })
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Number(f64),
    Name(String),
    Symbol(char),
}

fn tokens(text: &str) -> Result<Vec<Token>, String> {
    let chars: Vec<char> = text.chars().collect();
    let mut list = Vec::new();
    let mut k = 0;
    while k < chars.len() {
        let c = chars[k];
        if c.is_whitespace() {
            k += 1;
        } else if c.is_ascii_digit() || c == '.' {
            let start = k;
            while k < chars.len() && (chars[k].is_ascii_digit() || chars[k] == '.') {
                k += 1;
            }
            // exponent, as in 2.5e-1
            if k < chars.len() && (chars[k] == 'e' || chars[k] == 'E') {
                let mut end = k + 1;
                if end < chars.len() && (chars[end] == '+' || chars[end] == '-') {
                    end += 1;
                }
                if end < chars.len() && chars[end].is_ascii_digit() {
                    k = end;
                    while k < chars.len() && chars[k].is_ascii_digit() {
                        k += 1;
                    }
                }
            }
            let word: String = chars[start..k].iter().collect();
            let value: f64 = word.parse().map_err(|_| format!("'{word}' is not a number"))?;
            list.push(Token::Number(value));
        } else if c.is_ascii_alphabetic() || c == '_' {
            let start = k;
            while k < chars.len() && (chars[k].is_ascii_alphanumeric() || chars[k] == '_') {
                k += 1;
            }
            list.push(Token::Name(chars[start..k].iter().collect()));
        } else if "+-*/(),".contains(c) {
            list.push(Token::Symbol(c));
            k += 1;
        } else {
            return Err(format!("unexpected '{c}'"));
        }
    }
    Ok(list)
}

struct Parser {
    tokens: Vec<Token>,
    next: usize,
}

impl Parser {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.next)
    }

    fn take_symbol(&mut self, symbol: char) -> bool {
        if self.peek() == Some(&Token::Symbol(symbol)) {
            self.next += 1;
            true
        } else {
            false
        }
    }

    fn expect(&mut self, symbol: char) -> Result<(), String> {
        if self.take_symbol(symbol) { Ok(()) } else { Err(format!("expected '{symbol}'")) }
    }

    fn sum(&mut self) -> Result<Expression, String> {
        let mut left = self.product()?;
        loop {
            let op = match self.peek() {
                Some(Token::Symbol(c)) if *c == '+' || *c == '-' => *c,
                _ => return Ok(left),
            };
            self.next += 1;
            left = Expression::Binary(op, Box::new(left), Box::new(self.product()?));
        }
    }

    fn product(&mut self) -> Result<Expression, String> {
        let mut left = self.unary()?;
        loop {
            let op = match self.peek() {
                Some(Token::Symbol(c)) if *c == '*' || *c == '/' => *c,
                _ => return Ok(left),
            };
            self.next += 1;
            left = Expression::Binary(op, Box::new(left), Box::new(self.unary()?));
        }
    }

    fn unary(&mut self) -> Result<Expression, String> {
        if self.take_symbol('-') {
            return Ok(Expression::Negate(Box::new(self.unary()?)));
        }
        if self.take_symbol('+') {
            return self.unary();
        }
        self.atom()
    }

    fn atom(&mut self) -> Result<Expression, String> {
        let token = self.peek().cloned().ok_or("the expression ends early")?;
        self.next += 1;
        match token {
            Token::Number(v) => Ok(Expression::Number(v)),
            Token::Symbol('(') => {
                let inner = self.sum()?;
                self.expect(')')?;
                Ok(inner)
            }
            Token::Name(name) if name == "x" => Ok(Expression::Input),
            Token::Name(name) if name == "pi" => Ok(Expression::Number(std::f64::consts::PI)),
            Token::Name(name) => {
                let (function, arity) = Function::named(&name).ok_or(format!("unknown name '{name}'"))?;
                self.expect('(')?;
                let mut arguments = vec![self.sum()?];
                while self.take_symbol(',') {
                    arguments.push(self.sum()?);
                }
                self.expect(')')?;
                if arguments.len() != arity {
                    return Err(format!("{name} takes {arity} argument(s), got {}", arguments.len()));
                }
                Ok(Expression::Call(function, arguments))
            }
            Token::Symbol(c) => Err(format!("unexpected '{c}'")),
        }
    }
}

impl Expression {
    pub fn parse(text: &str) -> Result<Expression, String> {
        let mut parser = Parser { tokens: tokens(text)?, next: 0 };
        if parser.tokens.is_empty() {
            return Err("the expression is empty".into());
        }
        let expression = parser.sum()?;
        if parser.next != parser.tokens.len() {
            return Err(format!("unexpected {:?} after the expression", parser.tokens[parser.next]));
        }
        Ok(expression)
    }

    pub fn eval(&self, x: f64) -> f64 {
        match self {
            Expression::Number(v) => *v,
            Expression::Input => x,
            Expression::Negate(inner) => -inner.eval(x),
            Expression::Binary(op, a, b) => {
                let (a, b) = (a.eval(x), b.eval(x));
                match op {
                    '+' => a + b,
                    '-' => a - b,
                    '*' => a * b,
                    _ => a / b,
                }
            }
            Expression::Call(function, arguments) => {
                let a = arguments[0].eval(x);
                match function {
                    Function::Sin => a.sin(),
                    Function::Cos => a.cos(),
                    Function::Exp => a.exp(),
                    Function::Sqrt => a.sqrt(),
                    Function::Abs => a.abs(),
                    Function::Min => a.min(arguments[1].eval(x)),
                    Function::Max => a.max(arguments[1].eval(x)),
                }
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn value(text: &str, x: f64) -> f64 {
        Expression::parse(text).unwrap().eval(x)
    }

    #[test]
    fn precedence_and_functions() {
        assert_eq!(value("1 + 2 * x", 3.0), 7.0);
        assert_eq!(value("(1 + 2) * x", 3.0), 9.0);
        assert_eq!(value("8 / 4 / 2", 0.0), 1.0);
        assert_eq!(value("2 - 3 - 4", 0.0), -5.0);
        assert_eq!(value("-x * 2", 1.5), -3.0);
        assert_eq!(value("max(0, min(1, x))", 2.0), 1.0);
        assert_eq!(value("max(0, min(1, x))", -2.0), 0.0);
        assert_eq!(value("2.5e-1 + 1E1", 0.0), 10.25);
        assert!((value("sin(pi * (x + 1) / 2)", 0.0) - 1.0).abs() < 1e-15);
        assert_eq!(value("abs(x) + sqrt(4) + exp(0) + cos(0)", -1.0), 5.0);
    }

    #[test]
    fn garbled_expressions_fail() {
        for text in ["", "1 +", "sin(x", "x ** 2", "x ^ 2", "tan(x)", "min(x)", "y + 1", "2 x", "1..2", "(x))"] {
            assert!(Expression::parse(text).is_err(), "'{text}' was accepted");
        }
    }
}
